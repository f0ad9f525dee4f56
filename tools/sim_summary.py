#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sim_summary.py    row summary of a make sim run
# ---------------------------------------------------------------------------
"""Usage: sim_summary.py CONFIG PENDING LOG BENCH [BENCH ...]

Lists every row of CONFIG whose figure comes from one of the benches with
the status that `signoff sim` printed for it in LOG, and marks the rows that
signoff/pending holds. The status is signoff's own. Exit status: 0 when every
row is met, stretch or pending; 1 when a row missed that is neither; 2 when a
row was not measured, has no line in LOG, or a row line cannot be read.
"""
import fnmatch
import pathlib
import re
import sys
import tomllib

ROW = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<status>met|missed|not measured)\b[^:]*: (?P<rest>.*)$")


def read_rows(config):
    rows = {}
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            included = data["include"]
            pending.extend(pathlib.Path(p) for p in ([included] if isinstance(included, str) else included))
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_pending(path, config):
    name = pathlib.Path(config).stem
    keys = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]):
            keys.append(parts[2])
    return keys


def summarise(config, pending_path, log_path, benches):
    rows = read_rows(config)
    pending = read_pending(pending_path, config)
    wanted = {name: spec for name, spec in rows.items() if spec["figure"].split(".")[0] in benches}

    found = {}
    unread = []
    for line in pathlib.Path(log_path).read_text(errors="replace").splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            unread.append(line)
            continue
        found[match["name"]] = (match["status"], match["rest"])

    lines = []
    count = {"met": 0, "stretch": 0, "pending": 0, "missed": 0, "unmeasured": 0}
    for name, spec in wanted.items():
        status, rest = found.get(name, ("no line", ""))
        is_pending = any(fnmatch.fnmatch(name, key) for key in pending)
        if status == "met":
            label = "met"
        elif status == "missed" and spec.get("stretch"):
            label = "stretch"
        elif status == "missed" and is_pending:
            label = "pending"
        elif status == "missed":
            label = "missed"
        else:
            label = "unmeasured"
        count[label] += 1
        figure = rest.split(") at ")[0] + ")" if ") at " in rest else rest[:60]
        note = "in signoff/pending" if is_pending else ""
        lines.append(f"{name:<20} {status:<13} {figure:<52} {note}")

    print("== make sim, rows at tt")
    print(f"{'row':<20} {'status':<13} {'worst (limit)':<52} pending")
    for line in lines:
        print(line)
    for line in unread:
        print(f"unread row line: {line}")
    print(f"{len(wanted)} rows: {count['met']} met, {count['pending']} missed and pending, "
          f"{count['stretch']} stretch missed, {count['missed']} missed and not pending, "
          f"{count['unmeasured']} not measured")

    if count["unmeasured"] or unread or not wanted:
        return 2
    if count["missed"]:
        return 1
    return 0


def main(arguments):
    if len(arguments) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    config, pending, log, *benches = arguments
    try:
        return summarise(config, pending, log, set(benches))
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sim_summary: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
