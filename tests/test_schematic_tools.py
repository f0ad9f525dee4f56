# ---------------------------------------------------------------------------
# test_schematic_tools.py    cell source to schematic and netlist check
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import netcheck  # noqa: E402
import spice2sch  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pair.spice"


def test_parse_keeps_ports_devices_and_reasons():
    name, ports, groups = spice2sch.parse(CASE.read_text())
    assert name == "pair"
    assert ports == ["A", "B", "G", "VDD", "VSS"]
    devices = [d for _, group in groups for d in group]
    assert [d["name"] for d in devices] == ["M1", "M2", "R1", "C1", "C2"]
    assert devices[0]["reason"] == "reason text"
    assert devices[2]["nets"] == ["A", "B", "VSS"]


def test_schematic_places_a_label_on_every_pin():
    name, ports, groups = spice2sch.parse(CASE.read_text())
    text = spice2sch.schematic(name, ports, groups, "pair.spice")
    assert text.count("{lab_pin.sym}") == 4 + 4 + 2 + 2 + 2
    assert "body=VSS" in text
    assert "name=M2 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos" in text


def test_unknown_device_is_refused():
    with pytest.raises(spice2sch.SourceError):
        spice2sch.parse(".subckt bad A B\nR1 A B 1k\n.ends\n")


def test_netcheck_equal_and_changed(tmp_path):
    same = netcheck.read(str(CASE))
    assert netcheck.compare(same, same) == []
    changed = tmp_path / "changed.spice"
    changed.write_text(CASE.read_text().replace("w=4u l=0.4u", "w=8u l=0.4u"))
    problems = netcheck.compare(same, netcheck.read(str(changed)))
    assert len(problems) == 1 and "XM2" in problems[0]
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(CASE.read_text().replace(".subckt pair A B G", ".subckt pair B A G"))
    assert netcheck.compare(same, netcheck.read(str(swapped)))


def test_netcheck_refuses_garbled_input(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("no subcircuit here\n")
    assert netcheck.main(["netcheck", str(CASE), str(garbled)]) == 1
    assert netcheck.main(["netcheck", str(CASE), str(tmp_path / "missing.spice")]) == 1


def test_xschem_netlist_matches_source(tmp_path):
    sch = tmp_path / "pair.sch"
    assert spice2sch.main(["spice2sch", str(CASE), str(sch)]) == 0
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rc = pathlib.Path("/opt/pdk/ihp-sg13g2/libs.tech/xschem/xschemrc")
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc),
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(tmp_path), str(sch)],
        check=True, env={"HOME": str(home), "PATH": "/usr/local/bin:/usr/bin:/bin",
                         "PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2"},
        capture_output=True)
    netlist = tmp_path / "pair.spice"
    assert netcheck.compare(netcheck.read(str(CASE)), netcheck.read(str(netlist))) == []
