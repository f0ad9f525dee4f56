# ccii layout notes

The ccii cell is drawn by one Magic Tcl script, layout/ccii.tcl, which places the kit's own hv MOS and cap_cmim generators and draws its own wiring. `make layout` writes build/gds/ccii.gds and `make layout-png` renders doc/ccii_layout.png from it. The device table at the top of the script repeats the ccii schematic line by line, and the placement is a short list of rows, so a new schematic changes only those two tables. The script stops with a message when a device is missing from the rows or its fingers do not split evenly into its units. The present layout matches the ccii schematic of this revision.

## 1 Floorplan

The cell is a stack of device rows with a routing channel under each row. The bias, input and folded stages sit at the bottom, the output stage above them and the two Miller capacitors on top, so that X reaches the capacitors' top plates over a short trunk. The rows are listed below, from the bottom up.

| Row | Devices | Well and ties |
|-----|---------|---------------|
| nbias | MB1, MB2, MB5, MB6, MB8, MB12 to MB14, MB18, MB19, MB21, MSD, MNT, MSC | p-tap to VSS |
| nfold | n input pair MN1 and MN2, folded sinks MN3 and MN4, MNC3, MNC4, MFN, MABN, RZN | p-tap to VSS |
| pfold | MP3, MP4, MPC3, MPC4, MPT, RZP, and the return mirror MSL, MSP, MSR | NWell and n-tap on VDD |
| pinput | p input pair MP1 and MP2, MSW | NWell and n-tap on VDD |
| psplit | split of the diverted tail MSXL, MSXR and MSXD, common-centroid | NWell and n-tap on VDD |
| pbias | MB3, MB4, MB7, MB9, MB11, MB15 to MB17, MB20, MB22, MFP, MABP, MSK, and MB10 in its own well | NWell and n-tap on VDD, and on SWM for MB10 |
| nout | MNO and MNZ, interdigitated | p-tap to VSS |
| ncas | MNOC and MNZC, interdigitated | p-tap to VSS |
| pcas1, pcas2 | MPOC and MPZC, interdigitated over two rows | NWell and n-tap on VDD |
| pout | MPO and MPZ, interdigitated | NWell and n-tap on VDD |
| miller | CCP, CCN | none |

Each unit has its drains on one side and its sources and gate on the other. The nmos rows turn their drains up and the pmos rows turn theirs down. A row can hold more than one well, as pbias does for MB10, whose bulk is SWM.

## 2 Matching

The input pairs are common-centroid in one row each, as A B B A repeated three times between a dummy at each end. The n pair (MN1, MN2) uses six one-finger units per device and the p pair (MP1, MP2) six two-finger units. The folded sinks (MN3, MN4) and sources (MP3, MP4) are arranged as A B B A as well. The split of the diverted tail sets the offset above the handover, so its four one-finger units of MSXL and of MSXR and the two of MSXD lie as L R L R D D R L R L, all three devices centred on the same point.

The X output pair and the Z replica pair share each row as A B B A repeated along it, with a dummy at each end. All output units have four fingers. MPO and MPZ have eight units each in one row, MNO, MNZ, MNOC and MNZC four each, and MPOC and MPZC twelve each over two rows, each row balanced on its own. Z therefore sees the same gradients as X to first order.

The outer contacts of every unit are sources, so drains lie inside the unit and neighbouring units face each other with sources. This keeps the X and Z drains apart where the two pairs alternate and gives the drains the smaller junction. The gate contact bar lies on the source side, so no drain stub crosses a gate.

Every dummy copies the finger of its neighbour and has drain, gate and source on its bulk, so LVS drops it as a shorted device.

## 3 Wiring and ties

Each source, drain and gate contact leaves its unit as a 0.2 um Metal2 stub to a Metal3 track of its net in the adjacent channel. Within a channel, the lower half serves the row below and the upper half the row above, so stubs from the two rows never overlap. Tracks whose spans leave 0.5 um between them share a lane. A net that has tracks in several channel halves is joined by one vertical Metal4 trunk, placed at the free column nearest the middle of its pins. The capacitor plates come down on Metal4 as well, the top plate through a TopMetal1 tab and TopVia1. Signal tracks and trunks are 0.3 um wide, VDD and VSS tracks 0.6 um and their trunks 1.5 um.

Three couplings matter to the conveyor. Z and Y get lanes of their own next to the rows, so their stubs cross no other track, and X and XS lanes of their own at the middle of the channel. The trunks of Y and XS, and of X and Z, keep 4 um apart. The extracted coupling is 2.4 fF from X to Z and 0.8 fF from Y to XS.

Each transistor row has a tie strip along both sides of each well: a p-tap on VSS beside the nmos and an n-tap on the well net inside the NWell of the pmos. The tallest fingers (20 um) therefore lie within about 11 um of a tie, inside the 20 um of LU.a and LU.b.

The script also places the kit's rppd generator, which the ccii schematic of 09:04 used for its zero resistors. Magic writes the rppd without the EXTBlock layer that the kit's PCell draws, so layout/extblock.py adds it over each resistor with 0.18 um enclosure. The present schematic has MOS zero resistors, and the script copies the GDS unchanged.

## 4 Size

The cell measures 80.9 um by 287.2 um (23,237 um2). The height is set by the twelve rows and their channels, and the width by the two cascode rows and the pfold row. A two-column version (output stage beside the bias and input stages) was drawn once and measured 151.8 um by 192.3 um (28,295 um2). It shortened X but lengthened GP and GN, so the single column was kept for its smaller area.

## 5 Verification

The results below come from `signoff run signoff/ccii.toml` on the drawn ccii of this revision (signoff 1.6c). The analog row is the closed-loop Y-to-X bandwidth into 6.5 pF at IB = 20 uA, at three input levels (0.3 V, VDD/2 and VDD - 0.3 V), against the 60 MHz target of the architecture, section 4.

| Check | Result |
|-------|--------|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| Extraction | 1964 fF of wiring capacitance |
| Planted fault (ccii_nmos_ties_missing) | caught by drc (LU.b) |

The kit deck checks the two rules that the specification asks to be measured: LU.b for the tie distance, and M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR for the space beside wide lines.

The bandwidth row misses its target at every corner, on the schematic and on the extracted layout alike. The table below gives the lowest and highest of the three input levels, from `signoff sim signoff/ccii.toml ccii_bw --schematic` at each corner and from the clean-clone sign-off run of this revision.

| Corner | Schematic (MHz) | Extracted (MHz) |
|--------|-----------------|-----------------|
| tt | 31.4 to 33.9 | 33.8 to 36.4 |
| ss_cold | 32.0 to 41.6 | 34.4 to 44.9 |
| ss_hot | 23.9 to 26.0 | 25.3 to 27.6 |
| ff_cold | 44.7 to 48.1 | 49.2 to 53.0 |
| ff_hot | 30.6 to 34.6 | 33.2 to 37.1 |

The extracted cell reads a few MHz higher than the schematic, which carries estimated wire loads of 30 fF on GP and GN and 20 fF on X and Z. The cause was not isolated.

The Z copy was also checked by hand with the ccii_zcopy block deck at tt in the 10 MHz range, once on the schematic and once on the extracted netlist. The current gain of Z did not move. The excess capacitance copied into Z rose by 10 fF to 25 fF and the Z self capacitance fell by 21 fF to 28 fF across the three input levels. The extracted wiring is 152 fF on X and 113 fF on Z.

## 6 Problems met

### 6.1 Metal1 enclosure of the gate vias

The first layout had 750 V1.c and 125 V1.c1 errors. A 0.2 um Via1 area on the generator's 0.16 um gate contact bar leaves only 0.005 um of Metal1 around the cut. Each gate via now sits on its own Metal1 pad, 0.3 um wide and 0.21 um tall.

### 6.2 Placement of generated cells

Magic's getcell places a cell by its lower-left corner unless a reference point is given. The script places every unit by its origin (`child 0 0`), which the pin arithmetic assumes.

### 6.3 Wire loads in the schematic

LVS refused the first drawn cell because its schematic still held five cparasitic wire loads (XCW1 to XCW5), which a drawn cell must lose. With those five lines removed from a scratch copy of the netlist, LVS matched uniquely. The ccii schematic then lost its wire loads, because the filter simulates the extracted cell, and the official LVS of `signoff run signoff/ccii.toml` has matched since.

### 6.4 Tie distance of 20 um fingers

The redesigned schematic brought fingers 20 um wide (MSL, MSR, MSP, MB3, MB9, MB10). With a tie strip on the source side only, their far ends lay more than 20 um from the n-tap, and DRC reported three LU.a errors. Every well now has a tie strip on both sides.

### 6.5 Gate stubs at the shortest channel length

At l = 0.4 um the finger pitch is 0.78 um, so a gate stub in the middle of its finger leaves only 0.19 um of Metal2 to the stub of the next contact, below the 0.21 um of M2.b. The gate stub is placed 0.05 um off the finger centre, away from the contact whose stub runs beside it. Moving the gate bar to the source side first put the offset on the wrong side, which gave 60 M2.b and 8 V2.b errors until it was reversed.

### 6.6 A fault that the tie distance did not catch

The first planted fault removed the tie strip of the nbias row alone. Once the rows were reordered, the nfold tie lay within 20 um of every nbias device, and DRC stayed clean. The fault now breaks the guard that skips rows without a tie, so no nmos row gets its strips, and LU.b flags every nmos row.

### 6.7 Transient operating point in the bandwidth bench

On the 10:14 schematic the bandwidth bench reached its operating point through ngspice's transient fallback at one corner. The bench now sets 1 TOhm node shunts and a nodeset on X and Z, as the block decks of the ccii do, and converges by Newton.
