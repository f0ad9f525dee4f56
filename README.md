# ADC Input Filter (aafilter)

The aafilter is a unity-gain second-order Butterworth low-pass for the input of a SAR ADC on IHP SG13G2. It takes a rail-to-rail input, has a cutoff of 10 MHz or 1 MHz selected by one logic pin, and buffers its output into the SAR's 5 pF sampling capacitor. It runs from 3.0 V to 3.6 V and from -40 C to 85 C on the 3.3 V sg13_hv devices. The section is a Sallen-Key low-pass built from three identical second-generation current conveyors (CCII+), the kit's rppd resistors and grounded cap_cmim capacitors, so every signal node sits near the input voltage. A slow DC servo holds the DC current in Rin at zero, which removes the quiescent Z error of CCII2.

The filter is in transistors, with its conveyors drawn and extracted. At every corner it meets its cutoff, DC gain, THD, 1 MHz settling, noise, rejection and phase margin rows, in both ranges where the specification asks for both (THD and noise are specified in the 10 MHz range only). The 10 MHz offset rows and the typical supply rows are met. The Python model matches the transistors' cutoff within 0.1 %, and range_ctrl meets its bench, reset, slack and violation rows through the stock flow. Settling in the 10 MHz range at the slow corners, the 1 MHz offset rows, the gain margin at ff_cold and BIAS_OK in the filter stand in the pending list (section 5).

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

The table below lists every locked row and every row of the project's own with the figures of the last clean-clone run of `.ci/run` on this revision (`signoff run signoff/aafilter.toml`, 100 GOhm node shunts). Every filter bench simulates the extracted ccii (build/pex/ccii.spice, Magic's extraction of the drawn cell) and the schematic netlists of the servo, bias, level shifter and banks. signoff's own lines say "met on the schematic" and list the schematic cells, because a configuration of kind models names the cells that stay schematic, and the ccii is the one cell that it takes from the layout. Where a row holds several cases (input levels, steps, loops), the typical column gives their span and the worst column the case nearest the limit. doc/datasheet.md repeats the table.

<!-- characteristics: begin -->
<!-- characteristics: end -->

Settling is measured against a settled operating point at each final level, and each step is watched for 30 us (10 MHz range) or 100 us (1 MHz range). The 1 MHz range met 3 us at every corner once the node shunts of the sign-off options were raised from 10 GOhm to 100 GOhm, because the 10 GOhm shunts leaked from the servo's integrator (doc/notes/aafilter.md, section 4). On five mismatch seeds at tt (`make settle-seeds`) the 1 MHz range still shows the slow tail of the servo (section 4 of the same notes). In the 10 MHz range the step that ends at VDD - 0.3 V slews: at ss_cold X1 follows IN at about 6 V/us for the first 180 ns, and the section then rings out past 300 ns.

The overload block run (benches/blocks/overload.sp, whole filter with the extracted ccii) holds the input at a rail for 20 us and releases it to 0.3 V from that rail. At ss_cold and ff_hot OUT is back within 1 mV of its settled value after 0.30 us to 0.33 us in the 10 MHz range, and after 2.1 us (ff_hot) to 14.1 us (ss_cold) from VSS and 1.7 us to 1.8 us from VDD in the 1 MHz range. No block latched. The release from VSS at ss_cold misses the 3 us settle time that the plan asks of it; the crossings of process, supply and passives are in doc/notes/aafilter.md, section 8.

The function bench drives RANGE from range_ctrl in d_cosim and switches the range twice: to the 10 MHz range with the input at 0.3 V, and back to the 1 MHz range after the input has crossed to VDD - 0.3 V, which rejoins capacitor units that still hold 0.3 V. It prints recover_us, the time until OUT is within 1 mV of its servo-settled value, and ready_error_mv, OUT against that value when READY rises. In `signoff sim signoff/aafilter.toml function --corner tt` the range-switch recoveries are 0.35 us and 1.95 us, and READY rises 36 ms after the change back with OUT 2e-6 mV from its settled value. The bench runs about 7 minutes at each corner, because it must simulate the whole count (doc/notes/range_ctrl.md, section 6).

The drawn ccii (doc/ccii_layout.png, 81.1 um by 280.3 um) is clean in the kit's DRC deck and matches its schematic in LVS in `signoff run signoff/ccii.toml`. Its bandwidth row, the sign-off's ccii_bw bench on the extracted layout at the five corners, reads 24.2 MHz to 49.6 MHz against 60 MHz. Every filter bench simulates the extracted cell with its fingers joined by tools/merge_fingers.py.

## 4 Set-up

Two commands do all the work. `make sim` netlists the cells, builds the drawn ccii and its extraction, and runs every bench of signoff/aafilter.toml at the typical corner through `signoff sim`, on all cores. Each bench prints its figures and each row its value against its limit. It ends with one summary of the rows, which marks those that signoff/pending holds, and its exit status is 0 when every row is met or pending, 1 when a row missed that is not pending, and 2 when a bench could not run or a row could not be read. On a clean clone of this revision it took 9 minutes 27 seconds on eight cores (15 benches, 47 CPU minutes), where the stability and function decks are the longest, and it ended with 27 of 30 rows met and the 1 MHz offset rows missed and pending. `make test` builds everything from source (netlists, the ccii GDS), runs the pytest tests, and then runs the block runs alongside `signoff run` on signoff/aafilter.toml and signoff/ccii.toml. It prints the block runs' log once both have ended and repeats the two verdicts last. A run of `.ci/run` on a clean clone of this revision's circuits took 19 minutes on eight cores, of which the filter's sign-off took 18 minutes. `.ci/run` installs what it needs and calls `make test`.

The project needs these tools on the PATH: ngspice 45, xschem, Magic, GNU make, patch, the system's Python 3 (/usr/bin/python3) with Debian's python3-numpy, python3-scipy, python3-pytest and python3-venv packages, a Python with the klayout module in `$PYTHON_EXE` (default /opt/eda/bin/python3), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and `signoff`, the sign-off command of this machine. The system Python refuses `pip install` (PEP 668), so the Makefile builds a virtual environment under build/venv on that interpreter with its system packages, and puts it first on the PATH of every recipe. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

The block runs (`make blocks`) simulate single cells, and the whole filter for the overload case, at the corners each deck names, in their own folders under build/blocks. They are records, not locked rows. `make records` runs the longer records outside CI: settle10 and settle1 on five mismatch seeds, each block's shortest run at the crossings of process, supply and passives, and the servo's recovery on the offset run's worst sample that sizes READY's count (`make recovery`). tools/seed_run.sh runs any filter bench on one of the sign-off's mismatch samples at one corner. `make plots` redraws the datasheet curves from their record at the five corners, and `make datasheet` rewrites the characteristics tables of this file and doc/datasheet.md from the last `signoff run` of the filter. Benches with a Python post command or a Python command (thd, model) need the project's Python first on the PATH, which every make target gives them.

The model of the filter (model/, doc/notes/model.md) takes each conveyor's port responses and noise from block runs of the extracted ccii, and the rest of the filter from a block run of the top level without its conveyors, at the same corner. Its bench, `signoff sim signoff/aafilter.toml model --corner tt`, also runs the whole filter's ac and prints the model cutoff against the transistor cutoff for both ranges and three levels. `make model-records` runs the model's longer records at tt, one step after another under build/model/records (THD against amplitude and frequency from the model, transistor THD at five points beside it, and the output noise spectrum against .noise), and redraws doc/model_thd.png and doc/model_noise.png, which are model output. It took 11 minutes on two cores, and the steps can be rerun alone (`make model-run`, `model-levels`, `model-thd`, `model-check`, `model-noise`, `model-plots`). The model needs scipy and matplotlib beside numpy.

The specification asks for two layout rules, LU.b and the spacing beside wide metal, to be measured by a script of the project's own. The kit's KLayout deck, which `signoff` runs on the drawn ccii, checks both (rules LU.a, LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR), so the project does not repeat them. This exception stands in the pending list.

## 5 Design files and open items

The files of the project are listed below.

| Path | Contents |
|------|----------|
| cells/ccii.sch, servo.sch, bias.sch, bias_ok.sch, lvlshift.sch | Hand-drawn xschem schematics, the sources of these leaf cells, with the reason for each size beside the device |
| cells/rbank_in.sch, rbank_r2.sch, cbank.sch | xschem schematics of the range banks, generated by tools/banks.py (do not edit) |
| cells/ports | Port order of every leaf cell, checked on each netlist |
| top/aafilter.spice | Hand-written analog top level, with aafilter_core exposing every conveyor loop and the servo sense |
| benches/*.sp, benches/settle.inc | Sign-off testbenches, one per bench of the limits, and the shared body of the two settle benches |
| benches/blocks/*.sp | Block runs, each at the corners its line `* corners:` names |
| benches/records/*.sp | Records too long for CI: the servo's recovery on the worst mismatch sample, and the datasheet curves |
| layout/ccii.tcl, layout/layout.mk | Magic script that draws the ccii, and its make rules |
| tools/banks.py | Generator of the range bank schematics, whose tables hold each bank's units and gates |
| tools/netcheck.py | Checks each xschem netlist against the port table, and compares two netlists |
| tools/corner.py, tools/block.sh | Model and supply header of a block run, and the block runner |
| tools/merge_fingers.py | Joins the parallel fingers of the ccii's Magic extraction into build/pex/ccii.spice, the netlist that the filter benches simulate |
| tools/thd.py | THD post-processor of the thd bench |
| tools/seed_run.sh | Runs a filter bench on one of the sign-off's mismatch samples at one corner |
| tools/sim_summary.py | Row summary and exit status of `make sim` |
| tools/datasheet.py, tools/plots.py | Characteristics table of README.md and doc/datasheet.md from a sign-off run, and the datasheet curves from the response record |
| doc/datasheet.md, doc/response.png, doc/step.png | Datasheet and its curves (the curves generated by tools/plots.py) |
| model/*.py | Python model of the filter, its command bench (model/bench.py) and its long records (model/sweeps.py, model/plots.py) |
| benches/model/*.sp | Block runs of the model (ccii ports and follower) and transistor records of THD and noise |
| doc/model_thd.png, doc/model_noise.png | Model output of the records at tt, drawn by model/plots.py (generated) |
| signoff/aafilter.toml, signoff/ccii.toml | Sign-off configurations, including the locked limits |
| signoff/pending | Rows not met yet, and parts not built yet |
| doc/design_review.rst | Review findings with the runs that cover them |
| doc/notes/*.md | Design failures met on the way, with cause and fix |
| rtl/range_ctrl.sv | Range synchroniser and settle timer, hand-written SystemVerilog |
| benches/logic/ | Icarus bench with its checker and filter model, reset test, and their runner |
| flow/ | Settings, constraints and report of the stock OpenROAD flow, and its runner |
| benches/blocks/range_ctrl_cosim.sp | range_ctrl in d_cosim with Icarus, driving RANGE and READY |

The following departures from the plan are deliberate. The two resistor banks are separate cells (rbank_in and rbank_r2), because an xschem schematic netlisted as a subcircuit carries no parameters. Each bank bypasses its extra section with one gate in the 10 MHz range instead of tapping each range. The resistors sit below the plan's values because the conveyors close at 29 MHz to 43 MHz instead of 60 MHz in the ccii_bw block runs (schematic, tt, ss_cold and ff_hot, doc/notes/ccii.md, section 10), which the sign-off's ccii_bandwidth row confirms on the extracted layout at five corners with 24.2 MHz to 49.6 MHz (doc/notes/aafilter.md, section 3). The bias block takes RNG_HB alone, and a 324 kOhm resistor gives X2 a DC path, because both let ngspice find the whole filter's operating point (doc/notes/aafilter.md, section 1). The benches add 100 GOhm from every node to ground for the same reason.

Not built yet: BIAS_OK in the filter. The detector is designed as the cell bias_ok (doc/notes/bias.md) but not placed, so the power-up bench with IREF late, a VDD ramp and VDDL at 0 V is not built either.

## 6 Range logic

range_ctrl (rtl/range_ctrl.sv) drives the filter's RANGE pin from the VDDL domain and is built from the kit's sg13g2 standard cells. It synchronises RANGE_SEL to CLK with two flip-flops and applies it as RANGE one clock later. READY falls at once while RANGE_SEL differs from RANGE, through a gate on the asynchronous pin, and the settled flag behind it is cleared a clock before RANGE moves (doc/notes/range_ctrl.md, section 1). It rises SETTLE_CYCLES clocks after the last change of RANGE or the release of reset. RST_N or BIAS_OK low resets the block at once, with RANGE at 0 (the 1 MHz range, in which the level shifter comes up) and READY low, and two flip-flops synchronise the release.

The ports are listed below.

| Port      | Direction | Description                                                        |
|-----------|-----------|--------------------------------------------------------------------|
| CLK       | input     | Clock, 50 MHz at most                                              |
| RST_N     | input     | Reset, active low, asserted asynchronously                         |
| RANGE_SEL | input     | Requested range, asynchronous, 1 selects 10 MHz                    |
| BIAS_OK   | input     | High while the bias is up, asynchronous, low holds reset           |
| RANGE     | output    | Applied range, to the filter's RANGE pin                           |
| READY     | output    | High once the output has settled after the last change or reset    |

The fastest CLK is 50 MHz, and the flow's clock period follows it (flow/constraint.sdc). The default SETTLE_CYCLES of 1,800,000 is 36 ms at that clock. It covers the slowest recovery measured on the offset run's worst sample, 28.6 ms after a change to the 10 MHz range at ss_cold, with a quarter more (doc/notes/range_ctrl.md, section 5), and the counter width follows it (21 bits).

`make logic` runs benches/logic/run.sh, the `logic` bench of the sign-off. Its self-checking bench runs two copies of the RTL in Icarus. One keeps the default count through twelve directed sequences: power-up with BIAS_OK late, range changes, a change back at half a count, select glitches between and across clock edges, RST_N and BIAS_OK drops in the middle of a count and shorter than a clock, a burst of changes, and reset with 10 MHz selected. The other has SETTLE_CYCLES = 50 and runs 4,000 random steps from a fixed seed, with the model's time constants scaled by the same ratio. A model of the filter's output error jumps by 2.2 V and 99 mV at each RANGE edge, sits at 3.6 V while BIAS_OK is low, and decays with 434 ns and 6.2 ms. A picosecond after every change of RANGE_SEL, RANGE or READY the bench checks that READY is low while RANGE_SEL differs from RANGE. At every falling edge of CLK it checks that READY is low while the synchronised select differs from RANGE, that READY is high only a full count after the last change or reset and with the model within 1 mV, that RANGE moves only on a clock edge to the select sampled two edges earlier or to 0 under reset, and that no output is unknown. It prints `failures = N`, every failure counted. The reset test starts eight cases from an all-unknown state, with reset applied by RST_N, BIAS_OK or both, the clock stopped low, stopped high, unknown or running, and then releases them. It prints `unknown_outputs = N`, each output of each case that was ever unknown counted once.

`make flow` runs flow/run.sh, the `flow` bench, which takes the RTL through the stock OpenROAD-flow-scripts on ihp-sg13g2 in build/flow. The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, early and late, and the report times the routed block at both with the flow's extraction. It prints `slack_ns`, the worst setup, hold, recovery or removal slack at either corner, and `violations`, the routing DRC and antenna violations of the final database. The planted fault tests/faults/ready_ungated.patch drives READY from the settled flag alone, so READY stays high for two clocks after RANGE_SEL moves.

The figures below come from `signoff sim signoff/aafilter.toml logic flow --corner tt` on the RTL and its routed layout of this revision.

| Figure                | Value      | Notes                                                                           |
|-----------------------|------------|---------------------------------------------------------------------------------|
| logic.failures        | 0          | 3 min 10 s in Icarus, most of it the full count                                 |
| logic.unknown_outputs | 0          | 8 reset cases                                                                   |
| flow.slack_ns         | 0.102 ns   | Hold at the fast corner, with setup at 14.9 ns at the slow corner               |
| flow.violations       | 0          | 0 routing DRC and 0 antenna violations                                          |
| Routed block          |            | 24 flip-flops and 98 other cells, 2,214 um2 of cells in a 100 um by 100 um core |
| Flow run time         | 1 min 41 s | flow/run.sh alone, NUM_CORES = 2                                                |

benches/logic/run.sh on a copy with the fault applied gave failures = 1619. The routed netlist has not been simulated, because Icarus cannot read the kit's cell models (doc/notes/range_ctrl.md, section 4).

For ngspice, `make cosim` builds build/cosim/range_ctrl.vvp with the default count and build/cosim/range_ctrl_50.vvp, and `make build/cosim/range_ctrl_N.vvp` builds any other count N, because Icarus fixes the parameter when it compiles. A deck loads it with `.model NAME d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/range_ctrl_N.vvp"] delay=0.18n`, with the inputs in the module's order (CLK, RST_N, RANGE_SEL, BIAS_OK) and the outputs RANGE and READY. The block run benches/blocks/range_ctrl_cosim.sp shows the bridges, whose edges and delays come from the kit's typical Liberty. Its figures at VDDL = 1.2 V, with the 50-cycle count, are listed below.

| Figure          | Value    | Meaning                                                   |
|-----------------|----------|-----------------------------------------------------------|
| clk_to_range_ns | 0.295 ns | CLK to RANGE at VDDL/2, through the 1 kOhm source         |
| range_delay_ns  | 45.3 ns  | RANGE_SEL to RANGE, two to three clocks                   |
| ready_lead_ns   | 20.0 ns  | READY falls one clock before RANGE moves                  |
| ready_after_us  | 1.000 us | RANGE edge to READY, the full count                       |
| back_after_us   | 1.000 us | Change back at half a count to READY, the count restarted |
| powerup_us      | 1.025 us | BIAS_OK rising to READY, with the release synchroniser    |
| bias_after_us   | 1.085 us | BIAS_OK back after a 0.2 us drop to READY                 |
| range_rise_ns   | 0.102 ns | RANGE from 20 % to 80 %                                   |
