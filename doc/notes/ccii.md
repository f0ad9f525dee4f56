# ccii design notes

The figures of sections 1 to 11 come from the block decks in benches/blocks, run by tools/block.sh on the netlist made from the schematic (no extracted layout). Sections 12 to 15 give whole-filter figures from `signoff sim` on the extracted cell, and each names its run. The 10 MHz range runs at IB = 20 µA and the 1 MHz range at IB = 5 µA.

## 1 Design

The conveyor is a two-stage Miller follower. A p pair and an n pair in parallel drive a folded summing stage. Above the handover level a current switch (MSW) takes the p pair's tail, and a common-gate split passes five sixths of it straight into the fold sinks, where it stands in for the p pair's current. The last sixth sets the n pair's tail through the diode MSD, and a return mirror (MSC, MSP, MSL, MSR) brings that sixth back to the folds as well, so the fold branches carry the same current on either side of the handover. A floating class-AB control sets the gates GP and GN of a cascoded common-source pair at X, and an identical cascoded pair on the same gates forms Z. The main device sizes are listed below.

| Device | Size | Purpose |
|---|---|---|
| MP1, MP2 | 120 µm / 0.5 µm, well on VDD | p pair, weak inversion, 41 µA tail |
| MN1, MN2 | 48 µm / 0.8 µm | n pair, 0.9 of the tail |
| MSW | 40 µm / 0.5 µm | tail switch, gate on the handover level SWB |
| MSXL, MSXR, MSXD | 20 µm, 20 µm and 8 µm / 4 µm, gates on VSS | split of the diverted tail, five sixths into the folds, one sixth to MSD |
| MSD, MNT | 5 µm and 27.5 µm / 2 µm | n pair's tail, 0.9 of the p tail at full handover |
| MSK | 2 µm / 2 µm | 1 µA into the split below the handover (section 15) |
| MPO, MPZ | 384 µm / 0.4 µm | output pmos, 137 µA idle, 2.0 mS at tt |
| MNO, MNZ | 128 µm / 0.45 µm | output nmos, 137 µA idle, 2.2 mS at tt |
| MPOC, MPZC | 576 µm / 0.8 µm | pmos cascodes |
| MNOC, MNZC | 256 µm / 1 µm | nmos cascodes |
| CCP, CCN | cap_cmim 30 µm × 30 µm | Miller capacitors from X, 1.35 pF each at tt |
| RZP, RZN | 48 µm / 0.5 µm pmos, 20 µm / 0.5 µm nmos | zero resistors on the gate side |

The zero resistors are triode devices whose gates sit on the class-AB references ABP and ABN, so their channel follows the bias. At tt they are 1.2 kΩ and 1.9 kΩ at IB = 20 µA and 3.2 kΩ and 7.6 kΩ at IB = 5 µA, which tracks 1/gm of the output pair.

## 2 Output gate capacitance limited the bandwidth

The output devices must sit in moderate inversion to reach 4 mS on 137 µA, and the X and Z pairs together put about 0.85 pF on GP and 0.25 pF on GN. With Miller capacitors of 0.5 pF per gate the loop crossed near 30 MHz with only 25 to 35 degrees of margin. Larger capacitors split the poles but lower the unity-gain frequency for a given input gm. The cell therefore uses 1.35 pF per gate with wide input pairs in weak inversion. The loop closes at 16 to 24 MHz with 53 degrees or more, and the closed-loop bandwidth into 6.5 pF is 29 to 43 MHz. The 60 MHz target would need about twice the input gm at the same capacitors, which the 0.42 mA budget does not leave. This is still open.

## 3 A fixed zero resistor made the loop flat with Z tied to X

A 5 kΩ rppd in series with each Miller capacitor gave 62 to 71 MHz into 6.5 pF at tt. With Z tied to X, as for CCII1 and CCII3, the output gm doubles and the loop gain above the capacitor's corner settles near gm1·Rz times the output stage gain instead of falling. Into 5 pF at ss_cold this left 11 degrees and 1.1 dB of gain margin at 2.7 V. A resistor small enough for that case cost the 1 MHz range its margin, because the output gm falls by only about 3 when IB falls by 4. The zero resistors are now MOS devices biased from the class-AB references, placed between the capacitor and the gate, so Rz rises in the 1 MHz range. The lowest margins are now 53 degrees and 10 dB.

## 4 Output stacks leave saturation at the window edges

The output and replica pairs carry 0.15 V to 0.19 V on the main devices, and the cascodes then have 0.11 V to 0.15 V at 0.3 V from a rail, against Vdsat of 0.11 V to 0.17 V. Longer cascodes (1 µm and 0.8 µm) raised the Z output resistance at ss_cold from 0.21 MΩ to 0.31 MΩ at 0.3 V and to 0.52 MΩ at 2.7 V. This is still short of 100·R2, and at 0.2 V from a rail the stacks are in triode at every corner. Meeting the target needs the output devices deeper in weak inversion, which adds gate capacitance against section 2, or a regulated cascode.

## 5 Tail source lost its headroom above the handover

The handover level first came from two nmos diodes. At ss_cold it rose to about 2.0 V, the switch then held TP within 0.1 V of VDD, and the tail fell from 41 µA to 32 µA in the n pair region. The class-AB branch current moved with it and the idle current dropped by 26 %. The level now comes from two wide pmos diodes under VDD (MB9, MB10), so TP stays at least one diode drop below VDD, and the tail mirror was made twice as wide for less Vdsat. The handover now sits near 2.15 V at tt, 1.55 V at ss_cold and 2.7 V at ff_hot.

## 6 Idle current stepped at the handover

Below the handover the p pair feeds the fold sinks, and above it the split and the return mirror feed them. Because the idle current of a translinear class-AB stage scales inversely with the branch current, an error in what the folds receive above the handover moves the idle current by a similar fraction. The first cell returned the whole diverted tail through 4 µm mirrors (section 15). In the present cell five sixths pass through the split, whose current needs no mirror, and the return mirror carries only the sensed sixth, with MSL and MSR at twice MSP less 5 %. The ccii_dc block runs give an idle current spread over the window of 0.91 % and 0.95 % at tt, 0.65 % and 0.97 % at ss_cold and 3.30 % and 0.64 % at ff_hot (10 MHz and 1 MHz range), against 1 %. The residue of the return still has opposite signs in the two ranges: with MSL and MSR at twice MSP an operating-point sweep of the schematic cell over the window, 0.1 V apart, left 3.5 % at ff_cold in the 1 MHz range, and at 1.8 times MSP 4.5 % at ff_hot_lv in the 10 MHz range, so a width trim cannot remove it.

## 7 Y capacitance of the idle p pair

With the p pair's well on its tail node, the gate of the idle pair lost its bootstrap and the Y pin grew from 58 fF to 184 fF above the handover. Neither pair can stay on at both window edges with hv thresholds, so keeping some tail in the idle pair does not help at 0.3 V and VDD − 0.3 V. The well of the p pair and of the switch is now on VDD, which keeps the gate-to-well capacitance on the pin in both states. The pin changes by 22 fF to 29 fF over the window, against 5 fF.

## 8 Operating point at ss_cold

At ss_cold ngspice found no Newton solution at 0.3 V, with the old cell as with this one, and fell back to a transient operating point. Every ccii block deck therefore sets `rshunt=1e12` and node sets at the input level, and no block run in the table below used the fallback.

## 9 Compensation current in Z

Z copies the current of both Miller capacitors and of the XS gate and X junctions. The Miller current is that of two cap_cmim of 30 µm × 30 µm with the small zero resistor on the gate side, so it follows the kit's capacitor corner. The top level must subtract two such capacitors from C1' (2.71 pF at tt, 2.98 pF at ss_cold and 2.44 pF at ff_hot), and the 5 kΩ and 1 pF balance networks of the first cell no longer match and must go. The further excess is printed by ccii_zcopy as z_excess_cap_ff. It is about 0.45 pF in the 10 MHz range and moves by 54 fF to 189 fF across the levels, mostly from the wide X cascode junctions and the XS gate. This misses the 20 fF target.

## 10 Block figures

The figures below are the worst case over the three input levels, 0.3 V, VDD/2 and VDD − 0.3 V, unless a range is given.

| Figure | Deck | Target | tt 10 MHz | ss_cold 10 MHz | ff_hot 10 MHz | tt 1 MHz | ss_cold 1 MHz | ff_hot 1 MHz |
|---|---|---|---|---|---|---|---|---|
| Bandwidth into C1' (MHz) | ccii_bw | 60 and 6 or more | 31.4 to 33.9 | 32.0 to 41.6 | 30.7 to 34.6 | 10.3 to 11.3 | 10.9 to 13.1 | 10.2 to 10.7 |
| Bandwidth change over the levels (%) | ccii_bw | as little as possible | 7.9 | 30.3 | 12.9 | 10.0 | 20.0 | 4.2 |
| Peaking (dB) | ccii_bw | 1 or less | 0.31 | 0.11 | 0.54 | 0.84 | 0.64 | 1.23 |
| Phase margin, all loads (deg) | ccii_loop | 60, limit 45 | 61.2 | 63.2 | 58.7 | 54.9 | 56.0 | 52.3 |
| Gain margin, all loads (dB) | ccii_loop | 10 or more | 13.0 | 11.7 | 14.6 | 12.2 | 9.5 | 13.9 |
| Y to X chord gain, lowest | ccii_dc | 0.9998 or more | 0.999993 | 0.999987 | 0.999994 | 0.999995 | 0.999984 | 0.999999 |
| Z output resistance at 0.3 V / VDD − 0.3 V (MΩ) | ccii_zout | 0.92 and 4.6 | 0.13 / 0.20 | 0.31 / 0.51 | 0.06 / 0.09 | 0.82 / 0.69 | 1.17 / 1.36 | 0.54 / 0.38 |
| Z output resistance at 0.2 V / VDD − 0.2 V (MΩ) | ccii_zout | saturated | 0.015 / 0.021 | 0.031 / 0.052 | 0.009 / 0.012 | 0.213 / 0.265 | 0.503 / 0.741 | 0.103 / 0.119 |
| Z current gain at 10 kHz | ccii_zcopy | 1 within 1 % | 1.008 to 1.075 | 1.007 to 1.032 | 1.008 to 1.162 | 1.005 to 1.014 | 1.004 to 1.009 | 1.005 to 1.026 |
| Z excess over C1' and Miller copies (fF) | ccii_zcopy | within 20 | 412 to 518 | 411 to 453 | 411 to 609 | 388 to 596 | 127 to 441 | 507 to 627 |
| X error 0.2 V from each rail (mV) | ccii_dc | follows | 0.05 / -0.25 | 0.05 / -0.17 | 0.12 / -0.69 | 0.04 / -0.23 | 0.05 / -0.18 | 0.02 / -0.37 |
| Idle current (µA) | ccii_dc |  | 137 | 111 | 155 | 42 | 34 | 47 |
| Idle current spread (%) | ccii_dc | 1 or less | 0.91 | 0.65 | 3.30 | 0.95 | 0.97 | 0.64 |
| Y capacitance change (fF) | ccii_dc | 5 or less | 30.2 | 18.7 | 33.5 | 29.9 | 23.5 | 33.0 |
| Offset at one sigma, 30 seeds (mV) | ccii_offset | 1.5 or less | 1.96 to 2.84 | 1.47 to 2.84 | 2.16 to 2.86 | 2.08 to 2.89 | 1.83 to 2.86 | 2.27 to 2.91 |
| Supply at VDD/2 / VDD − 0.3 V, IB included (mA) | ccii_dc | 0.42 and 0.115 | 0.420 / 0.466 | 0.375 / 0.410 | 0.460 / 0.501 | 0.120 / 0.133 | 0.104 / 0.116 | 0.132 / 0.146 |
| Input noise at 1 MHz (nV/√Hz) | ccii_noise | 10 or less | 13.3 | 10.3 | 15.1 | 22.8 | 18.3 | 26.5 |

The bandwidth jump at ss_cold comes from the handover, which falls on VDD/2 there. With both pairs conducting, the closed-loop bandwidth rises by about a third, so the two pairs do not yet hold a constant gm through the handover. Below the handover the n pair carries MSK's share of about 1 µA (section 15), which raises the bandwidth at VDD/2 by about 5 % at tt.

## 11 Open items

The closed-loop bandwidth in the 10 MHz range is about half the 60 MHz target (section 2), the Z output resistance and saturation at the window edges miss (section 4), and the Z copy, idle current, Y capacitance, offset, noise and the 1 MHz supply miss their targets by the amounts in section 10. The offset is set by the fold sinks and the p pair's reduced gm with its well on VDD. Sinks of 4 µm length with a 2 µm fold mirror brought it to 1.6 mV to 1.9 mV at tt but slowed the fold mirror and raised the 1 MHz peaking to 1.9 dB, so they were not kept.

## 12 Shunted zero resistors, taken back

In the stability bench at ff_cold on the extracted cell, run with the servo of that time and 10 GOhm node shunts, the filter's gain margin was 9.07 dB to 9.86 dB for conveyor 1 and 9.15 dB to 9.32 dB for conveyor 3 in the 1 MHz range, against 10 dB. The present figures, from the clean-clone sign-off run with 100 GOhm shunts, are 8.97 dB to 10.0 dB and 9.23 dB to 9.38 dB (signoff/pending). A 0.2 pF cap_cmim across the nmos zero resistor and fixed rppd shunts of about 8.6 kOhm across both zero resistors, with the nmos zero resistor cut to 15 um, lowered the zero resistance in the 1 MHz range from 3.2 kOhm and 7.6 kOhm to about 2.3 kOhm and 4.6 kOhm. The lowest gain margin over the five corners then rose to 11.6 dB and the bandwidth into 6.5 pF rose slightly at every corner. With that cell and the servo of doc/notes/servo.md, section 12, together in the filter, the operating point at ff_cold in the 10 MHz range at 0.3 V was lost (Newton iteration, gmin and source stepping and the transient fallback all failed), so ac, dc and settle10 at ff_cold read no value. Either cell alone with the other's previous version converged there. The change was taken back, and the gain margin stays open.

## 13 Shunted zero resistors, second try, taken back

The cell of section 12 was put back once the filter's benches reached their operating points by other means (doc/notes/aafilter.md, section 2) and the node shunts of the sign-off options had been raised to 100 GOhm. In `signoff sim signoff/aafilter.toml BENCH --corner CORNER` with that cell extracted, ac and dc converged at all five corners, and stability at ff_cold gave 11.78 dB of gain margin or more (53.1 degrees or more of phase margin), against 8.97 dB without the shunts. The cutoffs rose by about 1.5 %, to 9.85 MHz to 9.93 MHz and 1.010 MHz to 1.017 MHz at tt, and to 12.21 MHz and 1.242 MHz at ff_cold, against 12.5 MHz and 1.25 MHz. But stability at tt lost its first operating point, in the 10 MHz range at 0.3 V: Newton iteration, gmin and source stepping failed and the transient fallback stopped with "timestep too small".

The same operating point, solved alone with small changes to the options (gminfactor 3 to 10, node shunts of 200 GOhm and 500 GOhm), fell back in 2 of 8 cases with the cell's rppd shunts and in none of 8 with ideal 8.6 kOhm resistors in their place. In that test the rppd shunts, whose bodies sit at CPX and CNX well above the substrate, looked like the cause; section 14 shows that they were not the only one. The change was taken back again.

## 14 Always-on MOS shunts across the zero resistors, taken back

The shunts of section 13 were drawn as always-on MOS devices instead of rppd, a 2.5 um by 1 um pmos from CPX to GP with its gate on VSS and a 1 um by 1.8 um nmos from CNX to GN with its gate on VDD, each about 8.6 kOhm at tt, with RZN at 15 um and CZN as before. With that cell extracted, `signoff sim signoff/aafilter.toml stability --corner ff_cold` gave 12.53 dB of gain margin or more. But ac at tt found no operating point (the transient fallback stopped with "timestep too small"), stability at tt fell back in the 10 MHz range at VDD - 0.3 V, and the cutoffs at ff_cold rose to 12.39 MHz and 1.246 MHz, against 12.5 MHz and 1.25 MHz. The change was taken back.

The same perturbation test as in section 13, run on the operating point of the stability deck in the 10 MHz range at tt with the extracted cells (nine option sets each), fell back in 2 of 9 cases at VDD - 0.3 V with the present cell and in 1 of 9 with the MOS shunts, and in none at 0.3 V with either. The whole filter's operating point is therefore marginal with every cell tried, and the rppd shunts of section 13 were not its only cause. A filter whose operating point Newton iteration reaches without depending on such details comes before the next gain-margin attempt.

## 15 Supply current stepped at the handover

The idd bench first held the input at VDD/2 only. At VDD - 0.3 V the filter drew 1.709 mA in the 10 MHz range and 0.500 mA in the 1 MHz range at tt, against 1.6 mA and 0.45 mA, and an operating-point sweep of the schematic cell over the window showed each conveyor drawing 119 µA and 33 µA more above the handover than below it. The first cell sent the whole diverted tail into the diode MSD, mirrored it through MSC into MSP and returned it to the folds through MSL and MSR. Above the handover each conveyor therefore drew one tail current into MSD, a second through MSP and a third, less a tenth, through the fold sources for the n pair. Below the handover the p pair's tail ends in the fold sinks and costs nothing extra.

The tail that the switch diverts must end in the fold sinks as the p pair's does, and only the n pair's own tail may be added. Four attempts were run at tt, with block runs of the schematic cell and with whole-filter decks on the schematic or the extracted cell, as each item names.

1. The switch was split into three devices at TP, two of them into the folds and a ninth into MSD. The supply step fell to 49 µA and 13 µA, but the offset at VDD - 0.3 V rose from 2.24 mV to 2.66 mV at one sigma (the ccii_offset block deck on the schematic, run over 120 seeds), because the 0.5 µm switch halves now set the split. Not kept.
2. The switch was kept, and a common-gate split of 4 µm devices with their gates on VSS was placed below it, with a seventeenth of the tail sensed for the n pair and the split's wells on SWD. The whole filter, with that cell's schematic netlist in the idd deck, then found no operating point at 0.3 V in the 10 MHz range (Newton iteration, gmin and source stepping and the transient fallback all failed). With the wells on VDD it still failed there, and a keep-alive of 1 µA into SWD made it converge.
3. With a seventeenth sensed, the n pair's tail reached 26 µA 40 ns after a step from 2.0 V to 3.0 V, against 37 µA in the first cell, and settle10 on the extracted cell (`signoff sim`) read 299.3 ns at tt against 286.7 ns. A sixth brought the follower step of a schematic block deck back from 285 ns to 277 ns to 1 mV (first cell 275 ns).
4. Without the keep-alive, the sixth split reached every operating point of operating-point copies of the stability and idd decks at the five corners with three option sets (180 in all, schematic netlist of the cell), but mismatch sample 14 of the offset run found no operating point in the 1 MHz range on the extracted cell. The same draws with the keep-alive added converged by Newton iteration.

The cell now has the sixth split and the keep-alive MSK. MSK's 1 µA flows through the split into the folds, so the fold sinks are 1.5 % wider, which keeps the class-AB branch current and the idle current where they were. The return mirror carries only the sensed sixth, and MSL and MSR are twice MSP less 5 %. Below the handover MSK's sixth gives the n pair a tail of about 1 µA, which it did not have before. At VDD/2 that raises the conveyor's bandwidth by about 5 % and the filter's cutoff by about 3 % (9.86 MHz to 10.18 MHz at tt), and the 1 MHz gain margin of conveyor 3 at ff_cold moved from 9.23 dB to 9.38 dB over the three levels to 8.75 dB to 9.61 dB, lowest at VDD/2.

The idd bench now reads the three input levels and holds each row to the worst. On the extracted cell at tt it reads 1.494 mA and 0.442 mA at VDD - 0.3 V, the worst level (clean-clone sign-off run of this revision). The datasheet, section 5, gives all three levels.
