# Leaf cell schematics

## 1 Drawing and checks

The xschem schematics in cells/ are the sources of the leaf cells. The ccii, servo, bias and lvlshift cells are drawn by hand in xschem's file format with the kit's symbols, and the three range banks are typed out by tools/banks.py from its own tables. `make netlist` writes build/netlist/CELL.spice with xschem alone, and no SPICE source of a leaf cell is kept.

Each drawing reads from its inputs on the left to its outputs on the right, with VDD at the top, VSS at the bottom and the bias references on the left. Signal nets are drawn as wires, while bias, supply and control nets (PB, vref, run and the like) are joined by net labels. Every net carries a label, so that xschem never names one itself. A body is tied to its source by a short wire where both are on the same net, and goes to a supply label otherwise. Each sizing reason stands as text beside its device, under a short title for each group.

Two display attributes are set that the netlist does not carry. Every rppd instance holds an empty `value`, because the kit's symbol otherwise prints its resistance formula unevaluated across the drawing. The servo's integrator capacitors and its CR, CC1 and CC2 hide the symbol's texts (`hide_texts`) and carry their name and size as text, because the kit's capacitance expression is printed unevaluated and about 60 characters long.

The checks below guard the schematics.

| Check | Run by | Catches |
|---|---|---|
| Port table | `make netlist` (tools/netcheck.py with cells/ports) | A wrong subcircuit name or port order, and any net named by xschem, which marks an open pin or a wire that misses its pin |
| Bank schematics | `make check-schematics` | A committed bank schematic that differs from the generator's output |
| Generator tests | tests/test_schematic_tools.py | A bank that does not netlist to its reference, swapped gate sizes or sections, and a missing or unknown value |
| LVS | `signoff run signoff/ccii.toml` | A drawn ccii that no longer matches build/netlist/ccii.spice |

When the drawings replaced the SPICE sources, `tools/netcheck.py REFERENCE NETLIST` compared each xschem netlist with the source that it replaced (subcircuit name, port order, device names, nets, models and parameters). All seven matched, and the ccii's LVS passed in `signoff run signoff/ccii.toml --only lvs`. Each drawing was also rendered to PNG through xschem's SVG export and inspected for overlapping symbols and wires that miss their pins.
