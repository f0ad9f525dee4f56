# ADC Input Filter (aafilter)

The aafilter is a unity-gain second-order Butterworth low-pass for the input of a SAR ADC on IHP SG13G2. It takes a rail-to-rail input, has a cutoff of 10 MHz or 1 MHz selected by one logic pin, and buffers its output into the SAR's 5 pF sampling capacitor. It runs from 3.0 V to 3.6 V and from -40 C to 85 C on the 3.3 V sg13_hv devices. The section is a Sallen-Key low-pass built from three identical second-generation current conveyors (CCII+), the kit's rppd resistors and grounded cap_cmim capacitors, so every signal node sits near the input voltage. A slow DC servo holds the DC current in Rin at zero, which removes the quiescent Z error of CCII2.

The filter is in transistors and meets its cutoff, gain, distortion, noise, supply and rejection rows at the typical corner in both ranges. Settling in the 1 MHz range, settling at the slow corners, some offset rows and the parts that come later stand in the pending list (section 5).

## 1 Block diagram

The diagram below shows the signal path. CCII2 drives C1' from X and injects a copy of that current into n1 from Z, which makes the feedback capacitor of the section out of grounded capacitors only.

```
            rbank_in Rin        rbank_r2 R2
 IN --[Y  CCII1 X]--/\/\--+------/\/\/\----+--[Y  CCII3 X]--+-- OUT
                 |X1       | n1             | n2             |
                 |  C1  3 cbank + 2 Cc   C2 cbank + Cc'      5 pF (SAR)
                 |         |                |
                 |         +--[Z  CCII2  Y]-+
                 |         |       X2
                 |         |       +-- C1' 3 cbank (+ Miller Cc in CCII2)
                 |         |
                 +-[servo: integrates V(X1) - V(n1)]--> correction current into n1

 RANGE --[lvlshift]-- RNG_H, RNG_HB --> banks,  RNG_HB --> bias
 IREF  --[bias]------ IB1..IB3 (20 uA or 5 uA), IBS (5 uA or 1.25 uA)
```

## 2 Pins

The analog top level, aafilter, has the following pins.

| Pin   | Direction | Level            | Description                                   |
|-------|-----------|------------------|-----------------------------------------------|
| VDD   | supply    | 3.0 V to 3.6 V   | Analog supply                                 |
| VSS   | ground    | 0 V              | Common ground                                 |
| VDDL  | supply    | 1.08 V to 1.32 V | Logic supply of the level shifter             |
| IN    | input     | 0 V to VDD       | Filter input, linear from 0.3 V to VDD - 0.3 V |
| OUT   | output    | 0 V to VDD       | Buffered output into 5 pF                     |
| RANGE | input     | VDDL logic       | 1 selects 10 MHz, 0 selects 1 MHz             |
| IREF  | input     | 10 uA            | Reference current into the IP                 |

## 3 Results

The table below lists every locked row at the corners that the sign-off covers. All figures come from `signoff run signoff/aafilter.toml` in a clean-clone run of `.ci/run` of this revision, in which every filter bench simulates the extracted ccii (build/pex/ccii.spice) and the schematic netlists of the other cells, with 100 GOhm node shunts; signoff noted no transient fallback operating point. Where a row holds several cases (input levels, steps, loops), the worst case is given.

| Row | Limit | tt | Worst corner | Status |
|-----|-------|----|--------------|--------|
| Cutoff, 10 MHz range (ac.fc10_mhz) | 9.5 to 10.5 MHz at tt, 7.5 to 12.5 MHz | 9.78 to 9.86 MHz | 7.95 MHz (ss_hot), 12.03 MHz (ff_cold) | Met |
| Cutoff, 1 MHz range (ac.fc1_mhz) | 0.95 to 1.05 MHz at tt, 0.75 to 1.25 MHz | 1.004 to 1.010 MHz | 0.835 MHz (ss_hot), 1.224 MHz (ff_cold) | Met |
| DC gain, both ranges (dc.gain10, dc.gain1) | 0.98 to 1.01 | 0.99998 to 1.0004 | 0.99951 and 1.0022 (ff_hot) | Met |
| THD, 2.4 Vpp 100 kHz (thd.thd10_db) | -50 dB, stretch -60 dB at tt | -69.0 dB | -65.8 dB (ss_hot) | Met, stretch met |
| Settling, 10 MHz range (settle10.t10_ns) | 300 ns | 221 to 287 ns | 345.9 ns (ss_cold) | Missed at ss_cold and ss_hot (326.5 ns) on the step that ends at VDD - 0.3 V, and at ss_hot on the step from 0.3 V to 1.3 V (313.0 ns) |
| Settling, 1 MHz range (settle1.t1_ns) | 3000 ns | 1.91 to 2.20 us | 2.65 us (ss_cold) | Met |
| Offset, 10 MHz range, three sigma (offset.os10_*) | 15 mV | -11.4 mV to +11.2 mV | tt only | Met |
| Offset, 1 MHz range, three sigma (offset.os1_*) | 15 mV | -25.9 mV to +30.7 mV | tt only | Missed by one sample of 30 on the servo's clamp |
| Noise, 1 kHz to 100 MHz (noise.vn10_uv) | 250 uV | 169 uV | 185 uV (ff_hot) | Met |
| Supply current (idd.idd10_ma, idd.idd1_ma) | 1.6 mA, 0.45 mA | 1.347 mA, 0.399 mA | tt only | Met |
| Rejection at ten times the cutoff (function.reject_db) | 38 dB at tt, 34 dB | 57.6 dB | 50.7 dB (ff_cold) | Met |
| Phase margin (stability.pm_deg) | 45 deg | 53.8 deg | 51.6 deg (ff_hot) | Met |
| Gain margin (stability.gm_db) | 10 dB | 13.7 dB | 8.97 dB (ff_cold, 1 MHz range, conveyors 1 and 3) | Missed at ff_cold |
| Level shifter crossing (lvlshift.full_swing_ns), own row | 20 ns at ss_cold, VDD 3.6 V | | 6.14 ns | Met |

Settling is measured against a settled operating point at each final level, and each step is watched for 30 us (10 MHz range) or 100 us (1 MHz range). The 1 MHz range met 3 us at every corner once the node shunts of the sign-off options were raised from 10 GOhm to 100 GOhm, because the 10 GOhm shunts leaked from the servo's integrator (doc/notes/aafilter.md, section 4). On five mismatch seeds at tt (`make settle-seeds`) the 1 MHz range still shows the slow tail of the servo (section 4 of the same notes). In the 10 MHz range the step that ends at VDD - 0.3 V slews: at ss_cold X1 follows IN at about 6 V/us for the first 180 ns, and the section then rings out past 300 ns.

The overload block run (benches/blocks/overload.sp, whole filter with the extracted ccii) holds the input at a rail for 20 us and releases it to 0.3 V from that rail. At ss_cold and ff_hot OUT is back within 1 mV of its settled value after 0.30 us to 0.33 us in the 10 MHz range, and after 2.1 us (ff_hot) to 14.1 us (ss_cold) from VSS and 1.7 us to 1.8 us from VDD in the 1 MHz range. No block latched. The release from VSS at ss_cold misses the 3 us settle time that the plan asks of it; the crossings of process, supply and passives are in doc/notes/aafilter.md, section 8.

The drawn ccii (doc/ccii_layout.png, 81.1 um by 280.3 um) is clean in the kit's DRC deck and matches its schematic in LVS in `signoff run signoff/ccii.toml`, and its bandwidth row reads 24.2 MHz to 49.6 MHz on the extracted layout against 60 MHz. Every filter bench simulates the extracted cell with its fingers joined by tools/merge_fingers.py.

## 4 Set-up

Two commands do all the work. `make sim` netlists the cells and runs every bench at the typical corner, printing each figure against its limit. `make test` builds everything from source (netlists, the ccii GDS), runs the pytest tests, and then runs the block runs alongside `signoff run` on signoff/aafilter.toml and signoff/ccii.toml; it prints the block runs' log once both have ended and repeats the two verdicts last. A run of `.ci/run` on a clean clone of this revision's circuits took 19 minutes on eight cores, of which the filter's sign-off took 18 minutes; the stability deck at each corner is its longest run. `.ci/run` installs what it needs and calls `make test`.

The project needs these tools on the PATH: ngspice 45, xschem, Magic, GNU make, patch, Python 3 with numpy, pytest and klayout, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and `signoff`, the sign-off command of this machine. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

The block runs (`make blocks`) simulate single cells, and the whole filter for the overload case, at the corners each deck names, in their own folders under build/blocks. They are records, not locked rows. `make records` runs the longer records outside CI: settle10 and settle1 on five mismatch seeds, and each block's shortest run at the crossings of process, supply and passives.

The specification asks for two layout rules, LU.b and the spacing beside wide metal, to be measured by a script of the project's own. The kit's KLayout deck, which `signoff` runs on the drawn ccii, checks both (rules LU.a, LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR), so the project does not repeat them. This exception stands in the pending list.

## 5 Design files and open items

The files of the project are listed below.

| Path | Contents |
|------|----------|
| cells/ccii.sch, servo.sch, bias.sch, lvlshift.sch | Hand-drawn xschem schematics, the sources of these leaf cells, with the reason for each size beside the device |
| cells/rbank_in.sch, rbank_r2.sch, cbank.sch | xschem schematics of the range banks, generated by tools/banks.py (do not edit) |
| cells/ports | Port order of every leaf cell, checked on each netlist |
| top/aafilter.spice | Hand-written analog top level, with aafilter_core exposing every conveyor loop and the servo sense |
| benches/*.sp, benches/settle.inc | Sign-off testbenches, one per bench of the limits, and the shared body of the two settle benches |
| benches/blocks/*.sp | Block runs, each at the corners its line `* corners:` names |
| layout/ccii.tcl, layout/layout.mk | Magic script that draws the ccii, and its make rules |
| tools/banks.py | Generator of the range bank schematics, whose tables hold each bank's units and gates |
| tools/netcheck.py | Checks each xschem netlist against the port table, and compares two netlists |
| tools/corner.py, tools/block.sh | Model and supply header of a block run, and the block runner |
| tools/merge_fingers.py | Joins the parallel fingers of the ccii's Magic extraction into build/pex/ccii.spice, the netlist that the filter benches simulate |
| tools/thd.py | THD post-processor of the thd bench |
| signoff/aafilter.toml, signoff/ccii.toml | Sign-off configurations, including the locked limits |
| signoff/pending | Rows not met yet, and parts not built yet |
| doc/design_review.rst | Review findings with the runs that cover them |
| doc/notes/*.md | Design failures met on the way, with cause and fix |

The following departures from the plan are deliberate. The two resistor banks are separate cells (rbank_in and rbank_r2), because an xschem schematic netlisted as a subcircuit carries no parameters. Each bank bypasses its extra section with one gate in the 10 MHz range instead of tapping each range. The resistors sit below the plan's values because the conveyors close at 29 MHz to 43 MHz instead of 60 MHz (doc/notes/aafilter.md, section 3). The bias block takes RNG_HB alone, and a 324 kOhm resistor gives X2 a DC path, because both let ngspice find the whole filter's operating point (doc/notes/aafilter.md, section 1). The benches add 100 GOhm from every node to ground for the same reason.

Not built yet: range_ctrl with READY and BIAS_OK, the Python model and its cutoff comparison, the datasheet, the model and logic faults, and the filter's rows on the extracted ccii.
