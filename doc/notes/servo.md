# servo design notes

The servo integrates the voltage across Rin, V(INP) - V(INN), and feeds a correction current into n1 through CORR until that voltage is zero. INP is X1 and both INN and CORR are n1 in the top level. The block figures in these notes come from ngspice runs of the schematic netlist (build/netlist/servo.spice from the xschem schematic, no extracted layout) with the ideal filter stand-ins of the block decks. The whole-filter figures come from `signoff sim` on the same servo netlist with the drawn ccii, and each names its bench and corner.

## 1 Design

### 1.1 Sense low-pass

Each input passes through 21 MOhm of rppd (one w = 0.5 um device of 41 segments) to the gates of the input pairs. No capacitor goes from the filtered nodes to VSS. Whatever CM capacitance the node inn_f carries is charged from n1 through XRN, and that charge flows in Rin and appears at the output. The gates alone (about 4.5 pF per node) therefore form the pole, near 1.6 kHz, and the current drawn from n1 after a 1 V step is about 1 V / 21 MOhm, or 0.5 mV across Rin in the 1 MHz range. The resistor cannot be larger, because the pole then costs the 10 MHz loop its phase margin at ss_cold (section 12).

### 1.2 Input stage and integrator

The input stage is a pair of p-channel and n-channel pairs in weak inversion with a 1 uA tail. A steering device with its gate on VDD/2 moves the tail from the p pair to the n pair, so the two pairs share the tail equally at VDD/2 and the transconductance stays nearly constant over the window. Their drain currents are summed by mirrors of 1600 um2 devices and divided by 24 into the integrator node vc, which carries 145 pF to vref. Every integrator capacitor has its top plate on vref (section 17).

### 1.3 Output stage

The output stage is an n-channel pair in weak inversion with a tail of 3 IB that compares vc with vref. Its drain currents are mirrored to CORR with a gain of 2, one sourced and one sunk, so the correction clamp is 6 IB (30 uA and 7.5 uA) while each output branch idles at 1.5 IB. Each output stack holds a mirror device, a cascode and a third device with its gate on vref that takes the large drop when CORR is far from that stack's rail. The sink stack carries a fourth device with its gate on vhi, because a single n-channel device with 2.3 V across it sets the output resistance by its drain-to-bulk current (section 14).

A small regulation loop on each side holds the mirror device's drain at a ladder level (sn at vlo, so at vhi, 0.053 VDD from the rail) by driving the cascode gate. Each loop is a 0.5 uA pair (IB/10) with a mirror load, and a 2 pF capacitor on the cascode gate sets its pole and holds the gate at the filter's frequencies (section 16). With the drain voltage held, the output resistance at the window edges no longer depends on the weak-inversion saturation of the mirror device.

Both transconductances follow IB, so the loop time constant grows with IB squared while Rin grows by 5.7. This gives a ratio of about 2.5 between the ranges, which fits the two time-constant windows together. A resistor ladder gives vref = VDD/2 and the window thresholds at 0.053 VDD from each rail, which with the comparators' own offsets puts them near 0.2 V.

The ports are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| INP | input | X1, the driven end of Rin, also the window comparator input |
| INN | input | n1, through its own low-pass |
| CORR | output | Correction current into n1, positive out of the pin |
| IB | input | Bias current from VDD, 5 uA in the 10 MHz range, 1.25 uA in the 1 MHz range |
| VDD, VSS | supply | 3.0 V to 3.6 V |

### 1.4 Hold

While INP lies below about 0.2 V or above VDD - 0.2 V, two comparators and a gate turn on a transmission gate across the two filtered inputs. The input stage then sees no signal and the integrator only moves by its own offset, about 0.4 mV at one sigma over the loop time constant. A hold of milliseconds therefore still winds the correction slowly towards the clamp, and the two clamp diodes on vc stop it about 1 V from vref.

## 2 Block figures

The figures at each corner are listed in the following table. Each row names its deck in benches/blocks, run through tools/block.sh on the schematic netlist. The loop, offset and supply figures are the worst or the span of the three levels 0.3 V, VDD/2 and VDD - 0.3 V, and the offset figures are over seeds 1 to 30.

| Figure | Deck | Range | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|---|
| Output resistance at 0.3 V, MOhm | servo_output | 10 MHz | 1070 | 2382 | 478 | 24.5 or more |
| Output resistance at VDD - 0.3 V, MOhm | servo_output | 10 MHz | 810 | 1085 | 399 | 24.5 or more |
| Output resistance at 0.3 V, MOhm | servo_output | 1 MHz | 10204 | 19740 | 5124 | 122.5 or more |
| Output resistance at VDD - 0.3 V, MOhm | servo_output | 1 MHz | 63581 | 227900 | 12736 | 122.5 or more |
| Correction range, uA | servo_output | 10 MHz | +30.0 / -29.4 | +29.9 / -28.8 | +30.1 / -29.9 | +-16 or more |
| Correction range, uA | servo_output | 1 MHz | +7.56 / -7.47 | +7.54 / -7.29 | +7.58 / -7.59 | +-7 or more |
| Unity-gain time constant, us | servo_loop | 10 MHz | 229 to 272 | 187 to 220 | 261 to 295 | 100 to 300 |
| Unity-gain time constant, us | servo_loop | 1 MHz | 559 to 661 | 407 to 498 | 672 to 758 | 400 to 1200 |
| Phase margin, degrees | servo_loop | 10 MHz | 57.5 | 49.2 | 62.9 | 45 or more |
| Phase margin, degrees | servo_loop | 1 MHz | 75.6 | 69.1 | 78.8 | 45 or more |
| Supply current with IB, uA | servo_loop | 10 MHz | 48.8 to 51.1 | 48.2 to 50.5 | 49.6 to 51.7 | 40 or less |
| Supply current with IB, uA | servo_loop | 1 MHz | 13.4 to 14.0 | 13.0 to 13.6 | 13.8 to 14.4 | 15 or less |
| Offset, one sigma, mV | servo_offset | 10 MHz | 0.42 | 0.40 | 0.44 | 0.7 or less |
| Offset, one sigma, mV | servo_offset | 1 MHz | 0.52 | 0.49 | 0.53 | 0.7 or less |
| Offset, mean, mV | servo_offset | 1 MHz | -0.36 | -0.19 | -0.81 | none |
| Offset change from VDD/2, one sigma, mV | servo_offset | 10 MHz | 0.18 | 0.18 | 0.16 | 0.3 or less |
| Offset change from VDD/2, one sigma, mV | servo_offset | 1 MHz | 0.17 | 0.18 | 0.16 | 0.3 or less |
| Error 1 us after a 1 V step, mV | servo_step | 10 MHz | 0.110 | 0.097 | 0.129 | none |
| Error 3 us after a 1 V step, mV | servo_step | 1 MHz | 0.531 | 0.487 | 0.585 | none |
| Window threshold, low edge, mV | servo_window | 10 MHz | 202.5 | 183.5 | 221.5 | 150 to 250 |
| Window threshold, from VDD, mV | servo_window | 10 MHz | 194.5 | 176.5 | 213.5 | 150 to 250 |
| Window threshold, low edge, mV | servo_window | 1 MHz | 194.5 | 175.5 | 213.5 | 150 to 250 |
| Window threshold, from VDD, mV | servo_window | 1 MHz | 191.5 | 172.5 | 210.5 | 150 to 250 |
| Recovery from VSS, us | servo_hold | 10 MHz | 5.3 | 4.3 | 5.6 | none |
| Recovery from VDD, us | servo_hold | 10 MHz | 0.04 | 0.03 | 0.07 | none |
| Recovery from VSS, us | servo_hold | 1 MHz | 460 | 426 | 769 | none |
| Recovery from VDD, us | servo_hold | 1 MHz | 4.7 | 3.9 | 412 | none |
| Output current noise at 10 kHz, pA/rtHz | servo_output | 10 MHz | 13.1 | 13.5 | 12.8 | 3 or less |
| Output current noise at 100 kHz, pA/rtHz | servo_output | 10 MHz | 7.88 | 7.65 | 8.01 | 3 or less |
| INN conductance at 100 MHz, uS | servo_output | both | 104 | 111 | 99 | 1.09 and 0.22 or less |
| INN admittance magnitude at 100 MHz, uS | servo_output | both | 1220 | 1219 | 1221 | 1.09 and 0.22 or less |
| INN capacitance at 1 MHz, fF | servo_output | both | 1949 | 1949 | 1949 | none |
| INN capacitance change over the window, fF | servo_output | both | 0.0 | 0.0 | 0.0 | 5 or less |
| CORR capacitance at 0.3 V and VDD - 0.3 V, fF | servo_output | 10 MHz | 262 / 269 | 182 / 222 | 419 / 377 | none |
| DC current into INP or INN at VDD/2, pA | servo_output | both | 0.00 | 0.00 | 0.70 | none |

The correction range is read with the sense forced 200 mV either way, so that the loop cannot null it through Rin. Its target covers three sigma of CCII2's Z current (section 11). The recovery is the time from the end of the release ramp until V(INP) - V(INN) stays within 0.4 mV (10 MHz range) or 0.08 mV (1 MHz range) of its settled value. The stand-in adds a further error current of IB while INP is outside the window. Every operating point of these decks, including all 30 seeds at each corner, converged by Newton iteration without the transient fallback.

The figures before this revision, from the same decks at tt, were 17.6 MOhm and 27.8 MOhm (10 MHz range) and 75 MOhm and 130 MOhm (1 MHz range) of output resistance, a clamp of -18.5 uA and -4.5 uA, 52.6 uA to 54.8 uA and 14.3 uA to 14.9 uA of supply, and 9.0 pA/rtHz of noise at 10 kHz.

Three figures miss. The supply in the 10 MHz range is set by the output branches, which idle at 1.5 IB each so that the clamp reaches 6 IB. In the 1 MHz range the servo draws 13.79 uA at VDD/2 at tt instead of 14.70 uA, so the whole filter draws about 0.399 mA instead of 0.400 mA of its 0.45 mA. The noise is the shot noise of the output stage, now with 7.5 uA in each output branch, and the low-pass noise of 21 MOhm. The INN admittance at 100 MHz comes from the resistor's end capacitance (section 18).

## 3 Filter figures (history)

This section is kept as history. Its runs used 10 GOhm node shunts, and its 1 MHz offset figures include two samples read from the transient fallback, so every figure in it is superseded: settling by doc/notes/aafilter.md, section 4 (attempt 6, and the seed record), the offset by doc/notes/aafilter.md, section 5, and both by the results of the README. The whole-filter settling figures at tt are listed in the following table. They come from `signoff sim signoff/aafilter.toml BENCH --corner tt` with this servo netlist and the drawn ccii, and every operating point of the two settling runs converged by Newton iteration.

| Bench | Step | Figure | Value | Late error | Limit |
|---|---|---|---|---|---|
| settle10 | 1.3 V to 0.3 V | t10_ns | 246 ns | 0.16 mV | 300 ns |
| settle10 | 0.3 V to 1.3 V | t10_ns | 249 ns | 0.03 mV | 300 ns |
| settle10 | VDD - 1.3 V to VDD - 0.3 V | t10_ns | 300.3 ns | 0.29 mV | 300 ns |
| settle10 | VDD - 0.3 V to VDD - 1.3 V | t10_ns | 233 ns | 0.13 mV | 300 ns |
| settle1 | 1.3 V to 0.3 V | t1_ns | 2129 ns | 0.53 mV | 3000 ns |
| settle1 | 0.3 V to 1.3 V | t1_ns | 2034 ns | 0.26 mV | 3000 ns |
| settle1 | VDD - 1.3 V to VDD - 0.3 V | t1_ns | 62114 ns | 1.07 mV | 3000 ns |
| settle1 | VDD - 0.3 V to VDD - 1.3 V | t1_ns | 1939 ns | 0.10 mV | 3000 ns |

The offset figures of `signoff sim -j 1 signoff/aafilter.toml offset --corner tt` (30 samples) are listed in the following table, as three sigma of VOUT - VIN against the limit of 15 mV.

| Range | 0.3 V | VDD/2 | VDD - 0.3 V |
|---|---|---|---|
| 10 MHz | -11.8 mV | -10.2 mV | -10.3 mV |
| 1 MHz | -65.8 mV | -28.2 mV | -30.9 mV |

The 1 MHz rows miss for two reasons. First, samples 14 and 28 found no Newton solution in the 1 MHz range at 0.3 V and read +51.5 mV and -89.4 mV from the 20 us transient fallback, so those two values are not settled. Second, sample 20 converged with +40 mV to +48 mV at all three levels in the 1 MHz range and 4.6 mV to 6.8 mV in the 10 MHz range. Its integrator sat 1.26 V below vref at VDD/2, on the clamp diode, so its Z error in the 1 MHz range is near 11 uA, beyond the 7.5 uA clamp and beyond the 4.5 uA that the lone ccii reached (section 11). In the 1 MHz range the other 27 samples lie within -10.0 mV to +4.0 mV.

The late error is the largest error in the second half of each window. With the previous servo, the last sign-off run gave 396 ns at tt on the step to VDD - 0.3 V in the 10 MHz range, with 0.7 mV to 0.86 mV left late, and over 100 us on both edge steps in the 1 MHz range, with 1.1 mV to 3.0 mV left late.

settle10 still misses its limit by 0.3 ns on the step to VDD - 0.3 V, and settle1 misses on the same step with 1.07 mV left late in the window. servo_step leaves 0.40 mV 30 us after a 1 V step in the 1 MHz range and less later, so most of that late error comes from a path that the stand-in does not hold. Its cause is not isolated yet. The node shunts of the sign-off options are the first suspect. With 10 GOhm on every node, servo_loop at tt reads 3.0 mV to 3.6 mV across Rin in the 1 MHz range (6.3 mV to 7.6 mV with the previous integrator), and that equilibrium moves by 0.6 mV over the window.

## 4 Integrator three decades too fast

The first estimate of the integrator capacitance divided by the transconductances in the wrong order and gave 2 pF. The loop then crossed over at 12 kHz to 17 kHz with no phase margin. The loop time constant is C/(gm1 gm2 Rin), which with 1 uA in the input stage and 9 uA in the output pair needs about 1 nF. The input stage's current is now divided by 8 into vc by one-finger copies of eight-finger diodes, and vc carries 132 pF.

## 5 Time-constant ratio between the ranges

With pairs of W/L = 1 the input stage was in moderate inversion, and the 1 MHz time constant was only 1.9 times the 10 MHz one instead of about 3. Neither range could then meet its window at every level. The pairs and the output pair are now W/L = 100 and 200 at the same area, deep in weak inversion, so both transconductances follow IB. The time constant also varied by 1.8 times across the window because the p pair alone had less transconductance than both pairs together, and this fell to 1.2 times.

## 6 Floating integrator in hold

The first hold disconnected vc from the input stage with switches. An operating point with the switches open leaves vc defined only by leakage. Even with INP inside the window, Newton iteration then failed at 0.3 V and near VDD, and the transient fallback settled far from equilibrium. The failure went away when the switches were driven from fixed sources, so iterations passing through the hold state were the likely cause. The hold now shorts the two filtered inputs instead, so vc is always driven by the input stage.

## 7 Idle diodes

With INP near VDD at ss_cold, the low-edge comparator's diode carried no current and Newton iteration failed. Near 1 V at ss_cold the steering diode carried none either. Every diode that can idle now receives a fixed 0.1 uA at IB = 5 uA (25 nA at IB = 1.25 uA): the two comparator diodes, the steering diode (which also gives the n pair its minimum tail) and the n-pair loads. After this change the operating point converged by Newton iteration at every level from 0.3 V to the rails, at every corner and for every seed.

## 8 Output resistance at the far edge

With two-device stacks the output resistance was 10 MOhm at VDD - 0.3 V at tt and 5 MOhm at ff_hot. The limit was not headroom but the n-channel cascode at about 3 V of drain voltage, whose output conductance did not improve with a longer channel. A third device with its gate on vref now takes the drop on each side. Near its own rail it is in triode with a few millivolts across it.

## 9 CORR capacitance

With cascodes of 800 um by 4 um and third devices of 100 um, the capacitance at CORR rose from 0.8 pF at 0.3 V to 1.6 pF at VDD - 0.3 V, because each third device in triode connected the cascode's drain to CORR. The third devices are now 4 um by 0.5 um and the cascodes 200 um by 1 um (p) and 200 um by 2 um (n). The capacitance at CORR now changes by about 40 fF over the window in the 10 MHz range and 26 fF in the 1 MHz range. This is not a servo target, but it adds to C1 on n1 and should be counted in the cutoff's variation across the levels.

## 10 Mismatch seeds in a loop

With a line .option seed=1 in the offset deck, setseed followed by reset gave the same draw for every seed, because the option restores the seed at each reset. The deck sets each seed with setseed alone, and its per-seed case lines show that the draw changes.

## 11 Correction clamp inside the filter

In the filter's first mismatch run at tt (30 seeds), eight samples read 5 mV to 35 mV more offset in the 1 MHz range than in the 10 MHz range. Their CCII2 Z errors were above the clamp of 2 IB, so the servo sat at its limit. The output pair's tail was raised to 4 IB, which still left the 1 MHz offset rows at -19.5 mV to -34 mV at three sigma. The Z current of a lone ccii with X on XS and Z held at Y (30 seeds at tt) spreads from -3.2 uA to +4.5 uA at IB = 5 uA (1.8 uA at one sigma) and from -8.8 uA to +12.0 uA at IB = 20 uA (5.3 uA at one sigma). The 1 MHz range therefore needs about 7 uA either way and the 10 MHz range about 16 uA.

With a class-A output the product of the output resistance at the low edge and the clamp stayed near 330 V at tt (17.6 MOhm and 18.5 uA in the 10 MHz range, 75 MOhm and 4.5 uA in the 1 MHz range). No tail current met both the clamp and the output resistance, and 4 IB already missed the output resistance. The clamp is now 6 IB through mirrors of gain 2, and the output resistance comes from the regulated cascodes (section 13).

## 12 Settling kick

A 1 V step disturbed the servo in both ranges. The step was reproduced by servo_step with a Sallen-Key stand-in of ideal conveyors and the element values of the 1 MHz range, and the attempts below were measured with it.

1. Probe of the integrator. With the old servo at tt, the error 3 us after the step from 1.3 V to 0.3 V was +1.98 mV and decayed to +1.50 mV 30 us after it, while vc - vref moved by only 3 uV within 0.5 us. The kick was therefore not stored in the integrator, and neither the hold switch nor the comparators moved (run stayed at VDD).
2. Current into INN. The current through INN was -160 nA to -175 nA from 1 us to 10 us after the step, which is 1.8 mV to 1.9 mV across 11.1 kOhm. The 14 pF of each sense low-pass charged from n1 through 5.6 MOhm with a time constant near 80 us. In the 10 MHz range the same current gave 0.35 mV across 1.94 kOhm. This is the kick path. It is linear, so a longer servo time constant did not help.
3. Differential capacitor. Replacing the grounded capacitors by two anti-parallel cap_cmim between the filtered nodes left -163 nA, because the input pairs' gates and the resistor's far end still carry about 4.7 pF of CM capacitance per node (measured by ac at 100 Hz from 0.3 V to 3.0 V, 4.6 pF to 5.0 pF). The CM charge of that capacitance must still come through XRN, so the capacitor between the nodes only slows the differential pole.
4. Wells of the input pairs on their tails. With the p pair's well on tail_p, the CM capacitance fell to 2.6 pF near mid window but rose to 6.0 pF at 3.0 V, where the idle p pair accumulates. It was not kept.
5. Larger series resistor. The charge drawn from n1 is set by the CM capacitance, so the error equals Rin times that charge spread over the node's time constant. A 22.7 MOhm rhigh gave 0.46 mV 2 us after the step, but the schematic generator of that time did not place rhigh, and its temperature coefficient cost 2 degrees of phase margin at ss_cold. The cell uses 21 MOhm of rppd with no capacitor. The loop's phase margin at ss_cold in the 10 MHz range is 49 deg with it and 44 deg with 26 MOhm.
6. Series rppd in two devices. Splitting XRN into a 10-segment and a 30-segment device kept the INN capacitance at 0.52 pF but left 1.64 mV 2 us after the step, because the middle node's capacitance charges through the first 5.6 MOhm. It was not kept.

The figures of servo_step at each corner are listed in the following table. The error is the output of the stand-in against its settled value, read 1 us and 10 us after the step in the 10 MHz range and 3 us and 30 us after it in the 1 MHz range. The steps run from 1.3 V to 0.3 V and from VDD - 1.3 V to VDD - 0.3 V.

| Figure | Range | tt, old servo | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Error 1 us after the step to 0.3 V, mV | 10 MHz | 0.368 | 0.110 | 0.097 | 0.129 |
| Error 1 us after the step to VDD - 0.3 V, mV | 10 MHz | -0.354 | -0.099 | -0.090 | -0.113 |
| Error 10 us after the step to 0.3 V, mV | 10 MHz | 0.335 | 0.085 | 0.078 | 0.093 |
| Error 3 us after the step to 0.3 V, mV | 1 MHz | 1.983 | 0.531 | 0.487 | 0.585 |
| Error 3 us after the step to VDD - 0.3 V, mV | 1 MHz | -1.948 | -0.525 | -0.483 | -0.576 |
| Error 30 us after the step to 0.3 V, mV | 1 MHz | 1.503 | 0.393 | 0.362 | 0.424 |
| Current out of INN 3 us after the step to 0.3 V, nA | 1 MHz | -173 | -47 | -43 | -51 |

The remaining error is the CM charge of the input gates through Rin, in the 1 MHz range about Rin times 4.5 pC spread over 95 us. A lower error needs either a smaller CM capacitance on inn_f or a resistor with less body capacitance per ohm.

## 13 Output resistance of the class-A stacks

With 0.3 V for three devices, the mirror device sat at 0.09 V to 0.12 V of drain voltage, about 4 UT, and its weak-inversion saturation term set the output resistance. Rebalancing the cascode bias and doubling the cascode length raised the 1 MHz figure at tt to 224 MOhm at the low edge, but left 9.8 MOhm in the 10 MHz range at ff_hot, where UT is larger. The regulation loops of section 1.3 hold the drain voltage instead, and the output resistance then rose above 400 MOhm at every corner (section 2).

## 14 Drain-to-bulk current near VDD

With the regulated cascodes, the output resistance at VDD - 0.3 V stayed at 37 MOhm in the 10 MHz range at tt. The ac current into the bulk of the single n-channel third device, with 2.3 V across it, was 27 nA per volt of CORR, equal to the whole output conductance. A lone device at 5 uA and the same drain voltage showed almost none, which points to a current that grows with the drain current. A second device with its gate on vhi now shares the drop, and the sink stack's own output resistance rose above 1 TOhm.

## 15 Mirror ratio set by length

To keep the output devices small, the gain of 2 was first set by halving the length of XMPO and XMNO. The source clamp then read 37 uA and the sink clamp 21 uA in the 10 MHz range, and 9.9 uA and 4.7 uA in the 1 MHz range, and the loop time constant rose by 24 %. The reference devices XMPA, XMPB, XMPC and XMNC are now half as wide, and the output devices are twice their width at equal length.

## 16 CORR capacitance of the regulated cascodes

At 1 MHz the regulation loops have little gain, and the cascode gates driven from their high-impedance outputs followed CORR through the gate-drain capacitance. CORR then read 450 fF at 0.3 V and 320 fF at VDD - 0.3 V in the 10 MHz range at tt, against 170 fF and 110 fF before. A 2 pF capacitor on each cascode gate and third devices of the original 4 um width bring it to 262 fF and 269 fF. The change over the window (7 fF at tt, 42 fF at ff_hot) is smaller than before (60 fF), but the fixed part on n1 is larger by 90 fF to 160 fF at tt and by about 245 fF at ff_hot.

## 17 Node shunts on the integrator

The sign-off decks place 10 GOhm from every node to ground, which includes the internal node of each cap_cmim. With their top plates on vc, the eight integrator capacitors and vc itself put nine such shunts on vc, about 1.5 nA, against an input stage that drives vc through about 0.15 uS in the 1 MHz range. In the whole filter with the drawn ccii at tt, in the 1 MHz range at 0.3 V, OUT - IN read -7.5 mV with the old servo. The equilibrium set by this leak moves with the input stage's transconductance, so it also differs from level to level. The top plates are now on vref, so only vc's own shunt remains, and the same operating point reads -3.5 mV. The regulated output stage also reached that operating point by Newton iteration only after this change.

## 18 INN capacitance of the long resistor

The kit's rppd model places half of the body capacitance at each end. The 41-segment resistor therefore loads n1 with 1.95 pF at 1 MHz instead of 0.52 pF, and the conductance at 100 MHz rose from 7.7 uS to 104 uS. The load is the same at every level, but n1's always-on units are sized for the old 0.52 pF, so the top level must take the further 1.43 pF out of them before the cutoff figures are read again.

## 19 Window sweep at ss_cold

With the regulated output stage and the integrator's top plates still on vc, the dc sweep of servo_window near VDD in the 10 MHz range at ss_cold lost Newton iteration at VIN = 2.932 V, and the transient fallback stopped with "timestep too small". With the top plates on vref (section 17) the same sweep converged at every point.

## 20 Clamp in the 1 MHz range, doubled bias, taken back

In the offset run of the whole filter (`signoff sim signoff/aafilter.toml offset --corner tt`, extracted ccii, 1 TOhm node shunts) mismatch sample 20 reads +37.6 mV, +38.9 mV and +49.6 mV in the 1 MHz range, and the other 29 samples lie within -7.9 mV to +8.7 mV. Its CCII2 pushes 10.9 uA of Z error into n1 at 0.3 V, above the clamp of 7.5 uA, so the servo sits on its limit and the rest flows in Rin. In the 10 MHz range, with a clamp of 30 uA, the same sample reads 2.0 mV to 7.5 mV.

IBS was raised from 1.25 uA to 2.5 uA in the 1 MHz range (bias block, 5 uA in the 10 MHz range as before). In the same offset run every 1 MHz row then met 15 mV (-11.2 mV to +11.3 mV at three sigma, sample 20 at -0.8 mV to +3.5 mV), `signoff sim signoff/aafilter.toml settle1 --corner tt` gave 1.97 us to 2.15 us, and idd at tt rose to 0.412 mA. Both transconductances of the loop follow IB, so the loop time constant fell by four: the servo_loop block run (schematic netlist) gave 180 us to 206 us at tt and 146 us to 168 us at ss_cold in the 1 MHz range, against 400 us or more, with 42.2 degrees of phase margin at ss_cold and VDD - 0.3 V. The change was taken back.

## 21 Clamp from a moderate-inversion output pair, taken back

A pair in moderate inversion gives more current for the same transconductance. The output tail was raised from 3 IB to 6 IB (clamp 12 IB) and the output pair narrowed from 200 um to 20 um, so that its transconductance in the 10 MHz range stayed near the old one. The servo_output block run (schematic netlist) then gave a clamp of 15 uA and 59 uA, but 0.41 MOhm to 0.87 MOhm of output resistance at VDD - 0.3 V in the 10 MHz range, because the regulated cascode stacks lose their headroom at 15 uA, and 28 pA/rtHz of noise at 10 kHz instead of 13.1 pA/rtHz. The servo_loop block run gave 338 us to 410 us at ss_cold in the 1 MHz range, below 400 us, and 85 uA to 89 uA of supply in the 10 MHz range. The change was taken back.

Both attempts show that the clamp, the loop time constant, the output resistance and the noise of this output stage cannot all move apart with one bias. The fix belongs to the conveyor, whose Z error in sample 20 is about six times the one-sigma spread of a lone ccii (section 11). A likely source, not yet confirmed by a run, is the length of the output and replica pairs, 0.4 um and 0.45 um, where the kit's length mismatch of 3 nm on each device does not shrink with area. The 1 MHz offset rows stay in the pending list with the figures above.
