# aafilter design notes

All figures in these notes come from ngspice runs of the schematic netlists (no extracted layout), at the corner and bias given with each.

## 1 Operating point of the whole filter

Every cell converged alone, but the whole filter missed a plain Newton operating point in ngspice in most benches, and gmin and source stepping failed as well. With the Z output of CCII2 held by a source instead of n1, all six test points (both ranges, three input levels) converged, so the loop from n2 through CCII2's copied current back into n1 makes the Jacobian ill-conditioned. The rppd models then see node voltages far outside their range during the iterations. The benches now give every node 100 GOhm to ground (rshunt), and the fallback transient operating point ramps the supplies over 10 us. The 10 MHz range then converges by Newton at tt to within 0.35 mV of the input. The 1 MHz range still lands on the transient fallback, whose state is a few millivolts from equilibrium, and the DC-sensitive rows of that range are not trusted until it converges by Newton.

## 2 Cutoff moved by the conveyors

With the resistors of the plan (2.45 kOhm and 9.17 kOhm) the cutoff at tt came out at 6.0 to 6.2 MHz. Two causes add up. The balance networks that match CCII2's Miller current raise C1, C1' and C2 by a third, and the conveyors' closed-loop bandwidth of about 25 MHz adds phase lag in the section. The resistors keep the ratio of 4 to 15 and were scaled to 1.15 kOhm and 4.30 kOhm in the 10 MHz range. In the 1 MHz range the same scaling gave 1.5 MHz, because the conveyors add less lag there, so that range uses 10.0 kOhm and 37.4 kOhm (ratio 8.7 instead of 5). The cutoff then moves by about 14 % across the three input levels, because the conveyors' bandwidth changes with the input pair handover. A wider conveyor bandwidth is the fix, and the 10 MHz window at typical stays open until then.

## 3 Resistor bank taps

The first banks had a transmission gate at each tap, so the unused section hung on an off gate. Its nodes floated during the operating point iterations and drove the rppd models out of range. The extra section is now bypassed by one gate in the 10 MHz range, which leaves the 1 MHz range with no switch in series at all.

## 4 Reference current lost in the fallback operating point

When the plain operating point fails, ngspice 45 falls back to a transient operating point whose 10 us supply ramp leaves an independent current source with only a DC value at zero. IREF then carried only the 0.21 uA of its 10 MOhm shunt, every bias fell by about 40 times, and the supply current bench read 13 uA in the 1 MHz range. The testbenches now write the reference as a PWL source, which the ramp does not scale, and the bias is nominal in the fallback state.
