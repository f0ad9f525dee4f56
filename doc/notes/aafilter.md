# aafilter design notes

Figures come from ngspice runs at the corner and range given with each. Runs from section 1's last paragraph on use the extracted ccii and the schematics of the other cells, and earlier figures use the schematics alone. Figures quoted from the sign-off name the bench of `signoff run signoff/aafilter.toml`.

## 1 Operating point of the whole filter

The whole filter is a Newton problem that ngspice solves only through dynamic gmin stepping, because the reference current starts its first plain iteration from zero and the PSP models then leave their range. Three parts of the first filter made gmin stepping fail.

The first was X2. CCII2 drives only capacitors, so X2 had no DC path apart from the devices' output conductance. With a 1 MOhm resistor from X2 to a fixed level, the 1 MHz range converged in every case that failed before. The top level now places a 324 kOhm rhigh (xhold2) from X2 to n2. At DC it carries only CCII2's offset current, under 10 nA, which Z2 copies into n1 as a few microvolts, and at 10 MHz its current is below 0.1 % of the C1' current.

The second was the old servo, whose nodes ran at a few nanoamperes in the 1 MHz range. The new servo has no such node (doc/notes/servo.md).

The third was the range switch in the bias block. It moved the cascode gate of the switched mirror halves between VCP and VDD through a transmission gate and a pull-up, driven by both range lines. With the level shifter driving it, gmin stepping failed in the 1 MHz range at every corner, and with a local complement of RNG_HB it failed in the 10 MHz range instead. A series pmos switch below each switched cascode, driven by RNG_HB alone, leaves no node that floats in either state. With it a plain operating point of the whole filter converged by gmin or source stepping at all five corners, both ranges and all three input levels (30 of 30 cases). After the servo's clamp was doubled (doc/notes/servo.md) the sign-off run missed it again at ff_cold in the 10 MHz range at VDD/2.

With the drawn conveyor in place, the whole filter first took Magic's extraction as it is written, with each finger as its own device (361 devices per conveyor). Newton iteration, gmin stepping and source stepping then failed in the 1 MHz range at all three levels at tt, and each transient fallback took about 7 minutes and ended with 50 mV across Rin. The same extraction with its parallel fingers joined into multi-finger devices (tools/merge_fingers.py, 65 devices with the summed widths and junction areas) converged by gmin stepping in 8 s and gave the schematic's DC solution to seven digits. The filter's benches therefore simulate the joined netlist, build/pex/ccii.spice, which keeps every capacitance of the extraction.

## 2 Transient fallback of the operating point

Where gmin and source stepping fail, ngspice runs a transient operating point of 20 us at 1 ns steps, a tenth of the servo's time constant, so such a state is not settled. With a supply ramp the fallback itself ended with "timestep too small", and coarser or longer fallbacks (100 ns and 1 us steps over 5 ms) failed in the same way, so a fallback of tens of servo time constants could not be made to run. The benches therefore aim at Newton iteration. Every node has 10 GOhm to ground, the filter benches set node sets at the input level on X1, n1, n2, X2 and OUT, and dynamic gmin stepping takes steps of 2. In trials on the failing mismatch samples each of the last two measures cleared some cases and together they cleared all of those tried. Shunts of 1 TOhm, which would remove the servo's leak (section 4), left 10 of 30 offset samples on the fallback and were not kept.

In the last sign-off run (extracted ccii, servo of doc/notes/servo.md, section 12) the offset run at tt still fell back for samples 14 and 25 in the 1 MHz range at 0.3 V, and sample 28 found no operating point there. The stability deck found no operating point in the 1 MHz range at any corner, so its 1 MHz loops print no figure. Both stand in the pending list.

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

The conveyors close at 29 MHz to 43 MHz (doc/notes/ccii.md), so their lag still lowers the 10 MHz cutoff by about 15 %. The resistors therefore sit below the plan's values, more in the 10 MHz range than in the 1 MHz range, and the ratio between the ranges is 5.7 instead of 5. With these values the ac bench at tt gives 9.69 MHz to 10.05 MHz across the three input levels and 0.996 MHz to 1.004 MHz.

## 4 Settling in the 1 MHz range

settle1 misses 3 us at every corner. In the record at tt, a step from 1.3 V to 0.3 V moves OUT - IN from -0.45 mV before the step to +1.9 mV at 3 us, and it then drifts back through +1.4 mV at 10 us and +0.9 mV at 40 us. Within 0.5 us of the step the servo's integrator node moves by 1.5 mV and the difference at the servo's filtered inputs by 0.9 mV, so the step reaches the integrator faster than its 2 kHz input filters pass. The servo then works the error off with its own time constant of about 600 us. Three attempts are recorded:

1. The first filter's servo integrated IN - OUT and finished every step with a tail of about 160 us (design review, finding 12).
2. The servo now senses the voltage across Rin. settle1 gave 15.9 us to 94.9 us at tt, with errors of 0.8 mV to 1.8 mV left in the second half of each 100 us window.
3. The servo bias in the 1 MHz range was cut from a quarter to an eighth of the 10 MHz value, which lengthened its time constant to 1.45 ms to 1.7 ms. settle1 still gave 2.05 us to over 100 us, so the error does not come from the servo's linear response to the charge through Rin. The change was taken back.

Two further attempts found the cause and removed most of it:

4. With the servo's CORR disconnected from n1 the tail stayed (settle1 at tt on the extracted ccii: 68 us, 22 us, over 100 us and 2.1 us, with 1.2 mV, 0.76 mV, 1.74 mV and 0.55 mV late), so the integrator was not its path. A probe of the first step showed V(n1) - V(X1) at +1.89 mV 3 us after it, falling with about 80 us, while CCII1, CCII3, the drop across R2 and the bias currents stayed flat. That is 170 nA leaving n1, which is 1 V over the 5.7 MOhm of the servo's INN low-pass charging its 14 pF. The servo now senses through 21 MOhm with no grounded capacitor (doc/notes/servo.md, section 12). settle1 at tt then gave 1.86 us to 2.1 us on three steps, and 65 us on the step that ends at VDD - 0.3 V, with 1.09 mV late. settle10 gave 232 ns to 288 ns.
5. The 10 GOhm node shunts of the sign-off options leak about 165 pA from the servo's integrator, which its input stage balances with a few millivolts across Rin, and that equilibrium moves with the level. With 1 TOhm shunts the same settle1 run met 3 us on every step (1.92 us to 2.18 us, 0.26 mV to 0.44 mV late) and settle10 gave 221 ns to 287 ns. The 1 TOhm shunts could not be kept, because 10 of the 30 mismatch samples of the offset run then fell back to the transient operating point at tt, so the sign-off keeps 10 GOhm and the step to VDD - 0.3 V still misses there. A servo whose integrator is driven harder than 0.15 uS in the 1 MHz range would not see this leak.
