# bias design notes

## 1 BIAS_OK

The detector is its own leaf cell, bias_ok, beside the bias cell, from which it takes the gates NR and PG of the IREF mirror. It is not placed in the filter yet (section 4). BIAS_OK tells range_ctrl that the filter is biased. It is high at VDDL while IREF flows and VDD is above its trip, and low otherwise. A pmos (M30) on a tap of an rppd divider senses VDD against a copy of IREF / 8 from NR (M31), and it conducts that current once the tap lies one Vsg below VDD. With l = 3.5 um the 1.25 uA sits near the device's zero temperature coefficient point, so the trip follows the process corner and hardly the temperature. The divider is a resistor ratio, so the rppd spread does not move the trip. When BIAS_OK is high, M32 opens and R2 joins the top of the divider, which lowers the trip by about 20 mV. IREF is compared with the current of R4 into a diode, about 0.6 uA at 3.3 V, against IREF / 8 from PG. A NAND and an inverter combine both results in the VDD domain.

The output takes both of its gates from the VDD side. An nmos from VDDL, gated by OKH at full VDD swing, passes VDDL to BIAS_OK, an nmos gated by NOK pulls it down, and a 0.5 um by 40 um nmos gated by VDDL holds it low while VDD is off. An inverter powered from VDDL and fed from the VDD domain was not used, because its input sits at 0 V whenever VDD is off, and it would then drive BIAS_OK high.

The figures below come from the block run benches/blocks/bias_ok.sp (bias and bias_ok) on the schematic netlists, at tt, ss_cold and ff_hot, and with CORNERS set to ss_hot, ff_cold and the four crossings of tools/corner.py. VDD moves between VDD and 2.3 V at about 2 mV/us for the two trips, IREF is ramped over 100 us for its threshold, and BIAS_OK is read against VDDL / 2.

| Figure | tt | Over the five corners | Over the crossings |
|---|---|---|---|
| VDD trip, rising | 2.759 V | 2.608 V (ff_cold) to 2.896 V (ss_hot) | 2.608 V to 2.892 V |
| VDD trip, falling | 2.740 V | 2.589 V (ff_cold) to 2.876 V (ss_hot) | 2.590 V to 2.871 V |
| Hysteresis | 19.6 mV | 19.1 mV to 19.7 mV | 18.0 mV to 20.6 mV |
| IREF threshold, rising | 5.33 uA | 4.19 uA to 6.68 uA | 5.04 uA to 5.55 uA |
| IREF threshold, falling | 5.17 uA | 4.03 uA to 6.52 uA | 4.90 uA to 5.37 uA |
| BIAS_OK high, against VDDL | 1.1998 V at 1.2 V | within 0.2 mV of VDDL | within 0.6 mV of VDDL |
| BIAS_OK without IREF, without VDD, without VDDL | below 0.1 mV | below 0.1 mV | below 0.1 mV |
| Own VDD current of bias and bias_ok | 16.90 uA (12.75 uA for bias alone) | 16.25 uA to 17.70 uA | 16.76 uA to 17.03 uA |
| VDDL current while BIAS_OK is high | 0.18 uA | 0.08 uA to 0.33 uA | 0.08 uA to 0.31 uA |

The rising trip lies within 2.6 V to 2.9 V at every corner. The falling trip reaches 2.589 V at ff_cold and 2.594 V at ff_hot, up to 11 mV below 2.6 V, and is not centred further, because the rising trip already comes within 4 mV of 2.9 V at ss_hot (section 2). With IREF and VDDL present from the start, a 50 us VDD ramp leaves BIAS_OK below 1.2 mV until VDD reaches 2.766 V at tt, 2.893 V at ss_cold and 2.621 V at ff_hot. The IB1 to IB3 and IBS currents of benches/blocks/bias_out.sp at tt are unchanged to every printed digit. Mismatch was not run.

## 2 Trip spread of a threshold reference

The first cut sensed the tap with an nmos (l = 10 um) against IREF / 8 from PG. Its rising trip spread from 2.603 V to 2.896 V over the corners, and its falling trip from 2.576 V to 2.869 V. The cause is the threshold of the hv devices, which the ss and ff corners move by about ±5.5 % at the zero-TC current, about 0.29 V of trip. This spread alone nearly fills the 0.3 V window, so any hysteresis pushes one end out. Subtracting an IREF times rppd term can cancel the spread at the five corners, because ss comes with the high rppd corner, but it doubles the spread at the crossings where slow devices meet low resistors. An estimate from the corner shifts, not a simulation, put that trip near 3.4 V at ss_cold_pbc, above VDD, so the idea was dropped. The design keeps the plain threshold reference, biases it near its zero-TC point, and places the rising trip just under 2.9 V at ss_hot. A trip inside 2.6 V to 2.9 V on both edges needs a reference with less spread, such as a bandgap on the kit's npn13G2, which the VDD side does not use today.

## 3 Operating point of the filter

With the first cut in place, operating points of the filter at tt lost dynamic gmin stepping, true gmin stepping and source stepping, and fell back to ngspice's transient operating point. With both comparator loads on PG the idd and dc benches fell back outright. With the IREF detector moved to NR, 3 operating points of ac, noise and settle10 still fell back, and the settle10 step that started from the fallback state never settled within 30 us. Without the hysteresis switch, ac, noise and settle10 reached every operating point by Newton iteration. The cause is the search itself. Gmin stepping pulls every high-impedance node toward VSS, so the nmos sense saw a low tap and the search started on the low side of the trip, then had to cross the trip and its hysteresis fold as gmin fell, which continuation cannot follow. Source stepping meets the same fold on its way up.

The sense device is now a pmos on a tap near VDD, and the comparator loads hang on NR and PG, so that gmin turns the pull-downs off and the pull-ups on. A pulled-down tap, NR or RT then all read as a high VDD with IREF present, the final state, so no part of the search crosses the trip. With this circuit every bench of `signoff sim signoff/aafilter.toml` at tt (offset and settle without their mismatch samples) reached its operating points by Newton iteration, and its cutoff, gain, THD, settling, noise, rejection and loop margin figures agreed with those of the last sign-off without BIAS_OK. The supply current rose by 4.3 uA, to 1.351 mA and 0.403 mA from 1.347 mA and 0.399 mA. In idd and ac at ss_cold, ss_hot, ff_cold and ff_hot no operating point fell back either, but 6 of them needed source stepping after gmin stepping failed, against 2 without BIAS_OK. The count stays at 6 with the hysteresis switch held off, so these come from the added devices and not from the fold. The filter's operating point stays as sensitive to such changes as the architecture describes, and the stability, offset and settle benches at the other corners were not run here.

## 4 Not placed in the filter yet

Section 3's runs placed the detector inside the bias cell. Two hazards keep it out of the filter for now. First, the operating points that needed source stepping rose from 2 to 6 of 40, and the stability, offset and settle benches were not run at the other corners with it. Second, ngspice draws the mismatch of each device in the order in which it builds the circuit, so devices added to the bias cell, which the filter builds before the conveyors, move every later draw. The offset run's worst sample, sample 20, on which READY's count is sized (doc/notes/range_ctrl.md, section 5), would then draw other devices. As a cell of its own placed after every other block of aafilter_core, bias_ok leaves the conveyors' draws where they are. The bias cell brings NR and PG out for it and is otherwise unchanged, device for device. The power-up bench, which needs BIAS_OK in the filter, is not built yet.
