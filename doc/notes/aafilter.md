# aafilter design notes

Figures come from ngspice runs at the corner and range given with each. Runs from section 1's last paragraph on use the extracted ccii and the schematics of the other cells, and earlier figures use the schematics alone. Figures quoted from the sign-off name the bench of `signoff run signoff/aafilter.toml`.

## 1 Operating point of the whole filter

The whole filter is a Newton problem that ngspice solves only through dynamic gmin stepping, because the reference current starts its first plain iteration from zero and the PSP models then leave their range. Three parts of the first filter made gmin stepping fail.

The first was X2. CCII2 drives only capacitors, so X2 had no DC path apart from the devices' output conductance. With a 1 MOhm resistor from X2 to a fixed level, the 1 MHz range converged in every case that failed before. The top level now places a 324 kOhm rhigh (xhold2) from X2 to n2. At DC it carries only CCII2's offset current, under 10 nA, which Z2 copies into n1 as a few microvolts, and at 10 MHz its current is below 0.1 % of the C1' current.

The second was the old servo, whose nodes ran at a few nanoamperes in the 1 MHz range. The new servo has no such node (doc/notes/servo.md).

The third was the range switch in the bias block. It moved the cascode gate of the switched mirror halves between VCP and VDD through a transmission gate and a pull-up, driven by both range lines. With the level shifter driving it, gmin stepping failed in the 1 MHz range at every corner, and with a local complement of RNG_HB it failed in the 10 MHz range instead. A series pmos switch below each switched cascode, driven by RNG_HB alone, leaves no node that floats in either state. With it a plain operating point of the whole filter converged by gmin or source stepping at all five corners, both ranges and all three input levels (30 of 30 cases). After the servo's clamp was doubled (doc/notes/servo.md) the sign-off run missed it again at ff_cold in the 10 MHz range at VDD/2.

With the drawn conveyor in place, the whole filter first took Magic's extraction as it is written, with each finger as its own device (361 devices per conveyor). Newton iteration, gmin stepping and source stepping then failed in the 1 MHz range at all three levels at tt, and each transient fallback took about 7 minutes and ended with 50 mV across Rin. The same extraction with its parallel fingers joined into multi-finger devices (tools/merge_fingers.py, 65 devices with the summed widths and junction areas) converged by gmin stepping in 8 s and gave the schematic's DC solution to seven digits. The filter's benches therefore simulate the joined netlist, build/pex/ccii.spice, which keeps every capacitance of the extraction.

## 2 Transient fallback of the operating point

Where gmin and source stepping fail, ngspice runs a transient operating point of 20 us at 1 ns steps, a tenth of the servo's time constant, so such a state is not settled. With a supply ramp the fallback itself ended with "timestep too small", and coarser or longer fallbacks (100 ns and 1 us steps over 5 ms) failed in the same way, so a fallback of tens of servo time constants could not be made to run. The benches therefore aim at Newton iteration. Dynamic gmin stepping takes steps of 2, and the filter benches set node sets at the input level on X1, n1, n2, X2 and OUT. Two decks still fell back, and each was changed.

The offset deck took a plain operating point at each input level. In the 1 MHz range at 0.3 V some mismatch samples at tt fell back, and sample 28 found no operating point at all: Newton iteration, gmin and source stepping and the fallback all failed, also with 1000 iterations, with a node set on the servo's integrator and with node sets on the range lines. The deck now reaches each level by a DC sweep of IN from mid-supply in 25 steps and reads the offset at the last point, so that each point starts from the solution of the one before. Sample 28 then converged at once.

The stability deck broke each loop with a 1 GH inductor and injected through 1 F. With that break ngspice found no operating point in the 1 MHz range at any corner. The deck now measures each loop by double injection (R. D. Middlebrook, "The general feedback theorem: a final solution for feedback systems", IEEE Microwave Magazine, 2006) through 0 V sources in the loop, which leave the circuit whole at DC. A voltage and a current injection give the two return ratios, and the loop gain follows from both.

With the two decks changed, the node shunts could be raised from 10 GOhm. At 1 TOhm, which no longer loads the servo's integrator (section 4), `signoff run signoff/aafilter.toml` fell back in ac, settle10 and noise at ss_cold, ss_hot and ff_hot and in stability at tt and ss_hot, and found no operating point at all for ac at ss_cold, dc at ff_hot and noise at ss_cold. At 100 GOhm, `signoff sim signoff/aafilter.toml stability offset settle10 settle1 ac dc noise` at all five corners reached every operating point by Newton iteration with gmin stepping, and signoff noted no transient fallback. The sign-off keeps 100 GOhm.

## 3 Element values

The plan's values assume ideal conveyors. The values used and the reasons are listed below.

| Element | 10 MHz range | 1 MHz range | Reason |
|---|---|---|---|
| Rin (rbank_in) | 1.94 kOhm | 11.1 kOhm | 79 % and 90 % of the plan's 2.45 kOhm and 12.25 kOhm, set by the cutoff at tt |
| R2 (rbank_r2) | 7.25 kOhm | 41.5 kOhm | ratio 3.74 to Rin, as in the plan |
| cbank fixed unit | 0.73 pF | 0.73 pF | the fixed loads of each node make up the rest of 2 pF |
| cbank switched unit | 2 pF | 2 pF | joined in the 1 MHz range |
| xbal1a on n1 | 1.15 pF | same | CCII2's two Miller capacitors (2.7 pF), which Z2 copies into n1, less the 1.55 pF that the servo's sense resistor and output add to n1 |
| xbal2 on n2 | 0.87 pF | same | a third of n1's extra load |
| xtrim2 on X2 | 0.66 pF | same | n1 carries Z2 and the servo input, X2 does not |

The conveyors close at 30.7 MHz to 41.6 MHz in the ccii_bw block runs on the schematic (doc/notes/ccii.md, section 10), and at 25.3 MHz to 53.0 MHz in the sign-off's ccii_bandwidth row on the extracted layout at five corners, so their lag still lowers the 10 MHz cutoff by about 15 %. The resistors therefore sit below the plan's values, more in the 10 MHz range than in the 1 MHz range, and the ratio between the ranges is 5.7 instead of 5. With these values and the extracted ccii, the ac bench at tt (`signoff sim signoff/aafilter.toml ac --corner tt`) gives 9.85 MHz to 10.18 MHz across the three input levels and 1.007 MHz to 1.019 MHz, highest at VDD/2, where the n pair carries the keep-alive's tail of about 1 uA (doc/notes/ccii.md, section 15). The first filter with the schematic ccii gave 9.69 MHz to 10.05 MHz and 0.996 MHz to 1.004 MHz.

## 4 Settling in the 1 MHz range

settle1 missed 3 us at every corner until attempt 6 below. In the record at tt, a step from 1.3 V to 0.3 V moves OUT - IN from -0.45 mV before the step to +1.9 mV at 3 us, and it then drifts back through +1.4 mV at 10 us and +0.9 mV at 40 us. Within 0.5 us of the step the servo's integrator node moves by 1.5 mV and the difference at the servo's filtered inputs by 0.9 mV, so the step reaches the integrator faster than its 2 kHz input filters pass. The servo then works the error off with its own time constant of about 600 us. Three attempts are recorded:

1. The first filter's servo integrated IN - OUT and finished every step with a tail of about 160 us (design review, finding 12).
2. The servo now senses the voltage across Rin. settle1 gave 15.9 us to 94.9 us at tt, with errors of 0.8 mV to 1.8 mV left in the second half of each 100 us window.
3. The servo bias in the 1 MHz range was cut from a quarter to an eighth of the 10 MHz value, which lengthened its time constant to 1.45 ms to 1.7 ms. settle1 still gave 2.05 us to over 100 us, so the error does not come from the servo's linear response to the charge through Rin. The change was taken back.

Two further attempts found the cause and removed most of it:

4. With the servo's CORR disconnected from n1 the tail stayed (settle1 at tt on the extracted ccii: 68 us, 22 us, over 100 us and 2.1 us, with 1.2 mV, 0.76 mV, 1.74 mV and 0.55 mV late), so the integrator was not its path. A probe of the first step showed V(n1) - V(X1) at +1.89 mV 3 us after it, falling with about 80 us, while CCII1, CCII3, the drop across R2 and the bias currents stayed flat. That is 170 nA leaving n1, which is 1 V over the 5.7 MOhm of the servo's INN low-pass charging its 14 pF. The servo now senses through 21 MOhm with no grounded capacitor (doc/notes/servo.md, section 12). settle1 at tt then gave 1.86 us to 2.1 us on three steps, and 65 us on the step that ends at VDD - 0.3 V, with 1.09 mV late. settle10 gave 232 ns to 288 ns.
5. The 10 GOhm node shunts of the sign-off options leak about 165 pA from the servo's integrator, which its input stage balances with a few millivolts across Rin, and that equilibrium moves with the level. With 1 TOhm shunts the same settle1 run met 3 us on every step (1.92 us to 2.18 us, 0.26 mV to 0.44 mV late) and settle10 gave 221 ns to 287 ns. The 1 TOhm shunts could not be kept, because 10 of the 30 mismatch samples of the offset run then fell back to the transient operating point at tt, so the sign-off keeps 10 GOhm and the step to VDD - 0.3 V still misses there. A servo whose integrator is driven harder than 0.15 uS in the 1 MHz range would not see this leak.
6. Attempt 5 showed the cause, and the two deck changes of section 2 removed the reason for the 10 GOhm shunts. 1 TOhm shunts cost other benches their operating points (section 2). With 100 GOhm, a tenth of the leak, settle1 met 3 us at all five corners: 1.59 us at ff_cold to 2.65 us at ss_cold, with 0.16 mV to 0.52 mV late (the run of section 2).

The record `make settle-seeds` runs settle10 and settle1 at tt on mismatch seeds 1 to 5 (100 GOhm shunts, extracted ccii). The run below took the kit's mismatch models for the hv MOS devices alone, through an earlier script. tools/seed_run.sh now takes them for every device kind, as the sign-off's samples do, so that seed N is sample N of the offset run, and its seeds therefore draw other devices than those below, which have not been run again. That run gave the following times, for the steps 1.3 V to 0.3 V, 0.3 V to 1.3 V, VDD - 1.3 V to VDD - 0.3 V and back, with the largest error in the second half of each window.

| Seed | settle10, ns | settle1, us | settle1 late error, mV |
|---|---|---|---|
| 1 | 233, 271, 280, 225 | 67.3, 1.94, 96.0, 1.88 | 1.06, 0.26, 1.20, 0.12 |
| 2 | 229, 273, 270, 227 | 67.4, 1.92, over 100, 1.91 | 1.06, 0.26, 1.83, 0.23 |
| 3 | 231, 266, 286, 222 | 1.97, 1.93, 2.17, 1.95 | 0.39, 0.26, 0.43, 0.46 |
| 4 | 230, 234, 283, 222 | no figure, see below | |
| 5 | 233, 237, 337, 249 | 1.78, 1.93, over 100, 1.98 | 0.75, 0.18, 1.81, 0.44 |

Seed 4 in the 1 MHz range reached its operating point only by the transient fallback, so the script marks that run failed and its figures are not used. In three of the four other seeds the 1 MHz range keeps a tail of 1 mV to 1.8 mV on the steps that end at a window edge, after the 3 us limit, where the typical corner has none. This is the sample-to-sample part of finding 18: the servo's correction and CCII2's Z error differ from sample to sample, and a Z error that changes with the level becomes a new equilibrium across Rin that the servo reaches with its own time constant. CCII2's idle current moves by up to 3.7 % over the window against the plan's 1 % (doc/notes/ccii.md), and by estimate a Z error of 5 uA that moves by 3.7 % gives 2 mV across the 11.1 kOhm Rin. In the 10 MHz range seed 5 misses 300 ns on the step to VDD - 0.3 V (337 ns) at tt.

## 5 Offset in the 1 MHz range

With the changes of section 2 and 100 GOhm shunts, the offset run at tt (the run of section 2) gave -11.4 mV to +11.2 mV at three sigma in the 10 MHz range, and -25.9 mV to +30.7 mV in the 1 MHz range. One sample sets the 1 MHz figure: sample 20 reads +37.6 mV, +38.9 mV and +49.6 mV at the three levels, and the other 29 lie within -8.4 mV to +8.3 mV. Its CCII2 pushes 10.9 uA of Z error into n1, beyond the servo's clamp of 7.5 uA. Two attempts raised the clamp in the 1 MHz range. The first met the rows, and both were taken back, because each broke the servo's loop time constant, output resistance or noise (doc/notes/servo.md, sections 20 and 21). The earlier clamp changes of 2 IB to 4 IB and 4 IB to 6 IB are recorded in doc/notes/servo.md, section 11. The rows stay in the pending list.

The leaf cells are now netlisted from their drawn schematics, which list the servo's, bias's, level shifter's and banks' devices in another order than the SPICE sources did. ngspice draws each device's mismatch in the order in which it builds the circuit, so those cells' draws moved to other devices, while each cell's number of draws, and so the conveyors' draws, stayed the same. The clean-clone sign-off run of that revision gave -11.7 mV to +11.2 mV at three sigma in the 10 MHz range and -25.5 mV to +30.2 mV in the 1 MHz range. Sample 20 read +36.9 mV, +38.1 mV and +48.8 mV at the three levels and the other 29 lay within -8.2 mV to +8.4 mV.

The conveyor with the split tail (doc/notes/ccii.md, section 15) has more devices, and its extraction lists them in another order, so every device's draw moved again, the conveyors' too. On it the offset run at tt (`signoff sim signoff/aafilter.toml offset --corner tt`) gives -11.0 mV to +10.1 mV at three sigma in the 10 MHz range and -11.2 mV to +9.8 mV in the 1 MHz range, and no sample reaches the servo's clamp. The 1 MHz rows are met on these draws. Why sample 20 of the earlier draws needed about 6.7 sigma of a lone conveyor's Z error was not found, so a draw of that size would still put the servo on its clamp.

## 6 Loop breaks of the stability deck

The first stability deck opened each conveyor loop at XS, and the servo loop at its sense input, with a 1 GH inductor that closes the loop at DC, and injected a 1 V signal through 1 F. In the 1 MHz range the whole filter with those breaks found no operating point at any corner, so the 1 MHz loops printed no figure. The inductors were replaced by 0 V sources, vinj1 to vinj4, in series with each loop, and each loop is measured twice: once with a voltage injected by its source, which gives Tv = -v(driver)/v(sense), and once with a current injected from ground into the driver node, which gives Ti from the source's current. The loop gain is (Tv Ti - 1)/(Tv + Ti + 2). On a loop of ideal elements with a known gain the expression gave that gain exactly. In the run of section 2 every loop printed its margins at all five corners: 51.6 degrees (ff_hot) to 101.9 degrees of phase margin, and 8.97 dB to 42.4 dB of gain margin. The gain margin misses 10 dB only at ff_cold in the 1 MHz range, on the loops of conveyors 1 and 3 (doc/notes/ccii.md, sections 12 to 14).


## 7 Settling in the 10 MHz range

In the run of section 2, settle10 misses 300 ns at ss_cold (345.9 ns) and ss_hot (326.5 ns) on the step from VDD - 1.3 V to VDD - 0.3 V, and at ss_hot also on the step from 0.3 V to 1.3 V (313.0 ns). The other steps at those corners settle in 259 ns to 276 ns. A run of that bench at ss_cold with X1, n1, n2, X2 and OUT written out shows the cause. X1 follows the 1 V step at about 6 V/us for its first 180 ns, and n1, n2, X2 and OUT trail it, so CCII1 slews. OUT then overshoots by 25 mV at 230 ns and swings to -2.7 mV at 320 ns before it stays within 1 mV. The steps that rise at low levels, where the p pair works, and the steps that fall at high levels settle in about 260 ns at ss_cold, so the slow case is a rising step while the n pair works.

1. The n pair's tail (MNT) was widened from 18 um to 27 um in the extracted netlist of that run, which raises the n pair's tail by half. The step to VDD - 0.3 V then settled in 335.6 ns instead of 345.9 ns and the falling step from there in 228.6 ns instead of 261.1 ns, so the tail current is part of the limit but not all of it. The change was not drawn and is not in the cell.
2. The tail mirrors of the handover (MSD, MNT and MSC, 4 um long) were shortened to 1 um at the same ratio of width to length in that netlist, in case the n pair's tail arrived late when the step crosses the handover. The step to VDD - 0.3 V then took 350.6 ns, so the mirrors are not the limit. Not kept.
3. CCII1's internal nodes during that step show the limit. The n pair drives only the p-side fold: FPR falls onto the tail node TN within 20 ns, the p cascode MPC4 turns off, and GP falls by only 50 mV, because nothing but the floating class-AB pair pulls it down. Meanwhile X rises at 6 V/us and pushes GN up by 34 mV through the Miller capacitor CCN, which turns the output nmos further on against the step. The floating class-AB control (MABP, MABN) and its references (MB11, MB12, MB14, MB15) were doubled in width and current in that netlist to pass more of the fold's signal to GN. The step to VDD - 0.3 V then took 359.2 ns, and the step from 0.3 V to 1.3 V 208.7 ns instead of 261.1 ns. Not kept. The next attempt should give the n pair a path to the n-side fold as well, so that a rising step at the top of the window drives GN down directly.

## 8 Crossings of process, supply and passives

`make crossings` runs each block's shortest deck (ccii_dc, servo_window and the whole filter's overload) at four crossings made by tools/corner.py: ss_cold (slow MOS, -40 C, VDD 3.0 V), ff_hot_lv (fast MOS, 85 C, VDD 3.0 V, best-case passives), ss_cold_pbc (slow MOS, -40 C, VDD 3.0 V, VDDL 1.08 V, best-case passives) and ff_hot_pwc (fast MOS, 85 C, VDD 3.6 V, worst-case passives). Its last run, on the schematic ccii of this revision for ccii_dc and the extracted ccii in the filter, gave the following.

| Figure | ss_cold | ff_hot_lv | ss_cold_pbc | ff_hot_pwc |
|---|---|---|---|---|
| ccii idle current spread over the window, 10 MHz / 1 MHz range (%) | 0.65 / 0.97 | 3.35 / 0.35 | 0.65 / 0.97 | 3.30 / 0.64 |
| ccii Y capacitance change, 10 MHz range (fF) | 18.7 | 30.1 | 18.7 | 33.4 |
| servo window, low edge / from VDD, 10 MHz range (mV) | 183.5 / 176.5 | 189.5 / 181.5 | 183.5 / 176.5 | 221.5 / 213.5 |
| overload recovery, 10 MHz range, from VSS / from VDD (us) | 0.31 / 0.33 | 0.28 / 0.29 | 0.24 / 0.27 | 0.38 / 0.38 |
| overload recovery, 1 MHz range, from VSS / from VDD (us) | 14.1 / 1.82 | 2.25 / 1.55 | 10.7 / 1.36 | 2.90 / 2.22 |

A first run of the record shared the folder of overload at ss_cold with a block run that ran at the same time, and the log of that folder held both runs' lines; tools/block.sh now takes the folder for its runs from OUT, and the crossings write under build/records/crossings. The figures above come from a later run, whose folders no other run shared. Every block worked at every crossing and no block latched. The servo's window stays within 150 mV to 250 mV. Two figures miss: the idle current spread reaches 3.3 % at ff_hot_lv and ff_hot_pwc against the plan's 1 % (already open at the locked corners), and in the 1 MHz range the output takes 10.7 us to 14.1 us at the slow, cold crossings to come back within 1 mV after an input held at VSS, against the settle time of 3 us that the plan asks once the servo holds (finding 19).
