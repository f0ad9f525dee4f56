# servo design notes

The servo integrates the voltage across Rin, V(INP) - V(INN), and feeds a correction current into n1 through CORR until that voltage is zero. INP is X1 and both INN and CORR are n1 in the top level. All figures in these notes come from ngspice runs of the schematic netlist (no extracted layout), with the ideal filter stand-in of the block decks.

## 1 Design

Both inputs pass through matched low-passes of 5.7 MOhm of rppd and 13.9 pF of cap_cmim, a pole near 2 kHz. The input stage is a pair of p-channel and n-channel pairs in weak inversion with a 1 uA tail. A steering device with its gate on VDD/2 moves the tail from the p pair to the n pair, so the two pairs share the tail equally at VDD/2 and the transconductance stays nearly constant over the window. Their drain currents are summed by mirrors of 1600 um2 devices and divided by 8 into the integrator node vc, which carries 132 pF to vref.

The output stage is an n-channel pair in weak inversion that compares vc with vref. Its tail of 2 IB sets the correction clamp. Its two drain currents are mirrored to CORR, one sourced and one sunk, through stacks of three devices. The lower two are a weak-inversion mirror device and a cascode that share the 0.3 V left at either window edge. The third device has its gate on vref and takes the large drop when CORR is far from its own rail.

Both transconductances follow IB, so the loop time constant grows with IB squared while Rin grows by 5. This gives a ratio of about 2.5 between the ranges, which fits the two time-constant windows together. A resistor ladder gives vref = VDD/2 and the window thresholds at 0.053 VDD from each rail, which with the comparators' own offsets puts them near 0.2 V.

The ports are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| INP | input | X1, the driven end of Rin, also the window comparator input |
| INN | input | n1, through its own low-pass |
| CORR | output | Correction current into n1, positive out of the pin |
| IB | input | Bias current from VDD, 5 uA in the 10 MHz range, 1.25 uA in the 1 MHz range |
| VDD, VSS | supply | 3.0 V to 3.6 V |

### 1.1 Hold

While INP lies below about 0.2 V or above VDD - 0.2 V, two comparators and a gate turn on a transmission gate across the two filtered inputs. The input stage then sees no signal and the integrator only moves by its own offset, about 0.4 mV at one sigma over the loop time constant. A hold of milliseconds therefore still winds the correction slowly towards the clamp, and the two clamp diodes on vc stop it about 1 V from vref.

## 2 Block figures

The figures at each corner are listed in the following table. Each row names its deck in benches/blocks. The loop, offset and supply figures are the worst of the three levels 0.3 V, VDD/2 and VDD - 0.3 V, and the offset figures are over seeds 1 to 30.

| Figure | Deck | Range | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|---|
| Output resistance at 0.3 V, MOhm | servo_output | 10 MHz | 59 | 70 | 29 | 24.5 or more |
| Output resistance at VDD - 0.3 V, MOhm | servo_output | 10 MHz | 89 | 137 | 52 | 24.5 or more |
| Output resistance at 0.3 V, MOhm | servo_output | 1 MHz | 267 | 268 | 186 | 122.5 or more |
| Output resistance at VDD - 0.3 V, MOhm | servo_output | 1 MHz | 397 | 580 | 252 | 122.5 or more |
| Offset, one sigma, mV | servo_offset | 10 MHz | 0.38 | 0.35 | 0.40 | 0.7 or less |
| Offset, one sigma, mV | servo_offset | 1 MHz | 0.49 | 0.45 | 0.51 | 0.7 or less |
| Offset, mean, mV | servo_offset | 1 MHz | -0.30 | -0.16 | -0.68 | none |
| Offset change from VDD/2, one sigma, mV | servo_offset | 10 MHz | 0.18 | 0.18 | 0.16 | 0.3 or less |
| Offset change from VDD/2, one sigma, mV | servo_offset | 1 MHz | 0.17 | 0.18 | 0.16 | 0.3 or less |
| Unity-gain time constant, us | servo_loop | 10 MHz | 212 to 257 | 174 to 209 | 241 to 275 | 100 to 300 |
| Unity-gain time constant, us | servo_loop | 1 MHz | 563 to 668 | 412 to 508 | 669 to 757 | 400 to 1200 |
| Phase margin, degrees | servo_loop | 10 MHz | 62.2 | 53.0 | 68.4 | 45 or more |
| Phase margin, degrees | servo_loop | 1 MHz | 78.6 | 72.4 | 81.7 | 45 or more |
| Correction range, uA | servo_output | 10 MHz | +9.95 / -9.54 | +9.93 / -9.17 | +9.96 / -9.79 | +-8 or more |
| Correction range, uA | servo_output | 1 MHz | +2.46 / -2.39 | +2.46 / -2.30 | +2.45 / -2.44 | +-2 or more |
| Window threshold, low edge, mV | servo_window | 10 MHz | 203 | 184 | 223 | 150 to 250 |
| Window threshold, from VDD, mV | servo_window | 10 MHz | 195 | 177 | 214 | 150 to 250 |
| Window threshold, low edge, mV | servo_window | 1 MHz | 195 | 176 | 214 | 150 to 250 |
| Window threshold, from VDD, mV | servo_window | 1 MHz | 192 | 173 | 211 | 150 to 250 |
| Recovery from VSS, us | servo_hold | 10 MHz | 0.01 | 0.01 | 0.04 | none |
| Recovery from VDD, us | servo_hold | 10 MHz | 0.02 | 0.02 | 0.04 | none |
| Recovery from VSS, us | servo_hold | 1 MHz | 18 | 7 | 428 | none |
| Recovery from VDD, us | servo_hold | 1 MHz | 67 | 31 | 153 | none |
| Output current noise at 10 kHz, pA/rtHz | servo_output | 10 MHz | 6.2 | 6.3 | 6.2 | 3 or less |
| Output current noise at 100 kHz, pA/rtHz | servo_output | 10 MHz | 3.59 | 3.45 | 3.66 | 3 or less |
| INN conductance, largest from 100 kHz to 100 MHz, uS | servo_output | both | 7.7 | 8.2 | 7.3 | 1.09 and 0.22 or less |
| INN admittance magnitude at 100 MHz, uS | servo_output | both | 328 | 328 | 328 | 1.09 and 0.22 or less |
| INN capacitance change over the window, fF | servo_output | both | 0.01 | 0.01 | 0.01 | 5 or less |
| CORR capacitance at 0.3 V and VDD - 0.3 V, fF | servo_output | 10 MHz | 140 / 103 | 137 / 95 | 151 / 115 | none |
| DC current into INP or INN, pA | servo_output | both | 0.15 | 0.01 | 14 | none |
| Supply current with IB, uA | servo_loop | 10 MHz | 34.9 | 34.5 | 35.4 | 40 or less |
| Supply current with IB, uA | servo_loop | 1 MHz | 9.9 | 9.6 | 10.2 | 15 or less |

The recovery is the time from the end of the release ramp until V(INP) - V(INN) stays within 0.4 mV (10 MHz range) or 0.08 mV (1 MHz range) of its settled value. The stand-in adds a further error current of IB while INP is outside the window. With the hold switch removed from the netlist, the same deck at ff_hot needs 467 us (10 MHz range) and 1583 us (1 MHz range) after a hold at VSS, and 457 us (1 MHz range) after a hold at VDD. Every operating point of these decks, including all 30 seeds at each corner, converged by Newton iteration without the transient fallback.

The noise and the INN admittance miss their targets. The noise floor of 3.6 pA/rtHz is the shot noise of the output stage, whose sink path carries 6.5 uA through five devices in weak inversion. The 10 kHz figure is higher because the input-stage and low-pass noise still reach the output through the integrator there. The INN conductance at 100 MHz comes from the resistor's end capacitance of 0.52 pF in series with its contact resistance, and the admittance magnitude is that capacitance alone. A resistor of 4.6 MOhm or more cannot have an end capacitance small enough for either target at 100 MHz.

## 3 Integrator three decades too fast

The first estimate of the integrator capacitance divided by the transconductances in the wrong order and gave 2 pF. The loop then crossed over at 12 kHz to 17 kHz with no phase margin. The loop time constant is C/(gm1 gm2 Rin), which with 1 uA in the input stage and 9 uA in the output pair needs about 1 nF. The input stage's current is now divided by 8 into vc by one-finger copies of eight-finger diodes, and vc carries 132 pF.

## 4 Time-constant ratio between the ranges

With pairs of W/L = 1 the input stage was in moderate inversion, and the 1 MHz time constant was only 1.9 times the 10 MHz one instead of about 3. Neither range could then meet its window at every level. The pairs and the output pair are now W/L = 100 and 200 at the same area, deep in weak inversion, so both transconductances follow IB. The time constant also varied by 1.8 times across the window because the p pair alone had less transconductance than both pairs together, and this fell to 1.2 times.

## 5 Floating integrator in hold

The first hold disconnected vc from the input stage with switches. An operating point with the switches open leaves vc defined only by leakage. Even with INP inside the window, Newton iteration then failed at 0.3 V and near VDD, and the transient fallback settled far from equilibrium. The failure went away when the switches were driven from fixed sources, so iterations passing through the hold state were the likely cause. The hold now shorts the two filtered inputs instead, so vc is always driven by the input stage.

## 6 Idle diodes

With INP near VDD at ss_cold, the low-edge comparator's diode carried no current and Newton iteration failed. Near 1 V at ss_cold the steering diode carried none either. Every diode that can idle now receives a fixed 0.1 uA at IB = 5 uA (25 nA at IB = 1.25 uA): the two comparator diodes, the steering diode (which also gives the n pair its minimum tail) and the n-pair loads. After this change the operating point converged by Newton iteration at every level from 0.3 V to the rails, at every corner and for every seed.

## 7 Output resistance at the far edge

With two-device stacks the output resistance was 10 MOhm at VDD - 0.3 V at tt and 5 MOhm at ff_hot. The limit was not headroom but the n-channel cascode at about 3 V of drain voltage, whose output conductance did not improve with a longer channel. A third device with its gate on vref now takes the drop on each side. Near its own rail it is in triode with a few millivolts across it.

## 8 CORR capacitance

With cascodes of 800 um by 4 um and third devices of 100 um, the capacitance at CORR rose from 0.8 pF at 0.3 V to 1.6 pF at VDD - 0.3 V, because each third device in triode connected the cascode's drain to CORR. The third devices are now 4 um by 0.5 um and the cascodes 200 um by 1 um (p) and 200 um by 2 um (n). The capacitance at CORR now changes by about 40 fF over the window in the 10 MHz range and 26 fF in the 1 MHz range. This is not a servo target, but it adds to C1 on n1 and should be counted in the cutoff's variation across the levels.

## 9 Mismatch seeds in a loop

With a line .option seed=1 in the offset deck, setseed followed by reset gave the same draw for every seed, because the option restores the seed at each reset. The deck sets each seed with setseed alone, and its per-seed case lines show that the draw changes.

## 10 Correction clamp inside the filter

In the filter's first mismatch run at tt (30 seeds), eight samples read 5 mV to 35 mV more offset in the 1 MHz range than in the 10 MHz range, against a few tenths of a millivolt for the rest. Their CCII2 Z errors were above the clamp of 2 IB, 2.5 uA in the 1 MHz range, so the servo sat at its limit. The output pair's tail is now 4 IB, and the input stage's current is divided by 16 instead of 8 into vc, so the loop gain and the time constant stay as they were (servo_loop at tt: 217 us to 262 us and 557 us to 663 us). The supply of the cell rose to about 54 uA and 14.5 uA. The block figures in the table above were taken before this change, except the time constants quoted here.
