# ccii design notes

All figures in these notes come from ngspice runs of the schematic netlists (no extracted layout), at the corner and bias given with each.

## 1 Idle current moved with the input pair handover

The first cut fed the n-pair tail from the current switch only. When the tail moved from the p-pair to the n-pair, the folded sinks lost the p-pair's current, the class-AB branch current doubled, and the output pair's idle current fell from 67 uA to 23 uA above the handover (tt, IB = 20 uA). The diverted tail current is now mirrored back into both fold nodes (MSC, MSP, MSL, MSR), so the class-AB branch carries a fixed current and the idle current stays within 4 % from 0.3 V to 3.0 V.

## 2 Phase margin into C1' with a plain Miller capacitor

With 1.0 pF Miller capacitors returning straight to X, CCII2 had 50 degrees of margin into 6 pF in the 10 MHz range and 39 degrees into 12 pF in the 1 MHz range, where the bias falls by four and the load doubles. More output current raised the unity-gain frequency as much as the output pole and did not help. A 5 kOhm rppd in series with each Miller capacitor adds a left-half-plane zero, which gave 74 to 80 degrees and 49 to 56 degrees in the two ranges (loop opened at XS, tt, three input levels).

## 3 Miller current copied into Z

Z copies every current of the X pair, including the current of both Miller networks, so CCII2 injects C1' plus about 2 pF into n1. The top level therefore places two equal networks (5 kOhm and 1.0 pF) on n1 and a third of one on n2, which keeps C1 = C1' = 3 C2 in both ranges. The remaining excess, mostly the XS gate and junctions, is printed by the ccii_zcopy block run.

## 4 Z output resistance at the window edges

The output and replica pairs are cascoded so that X and Z copy alike, but at 0.3 V from a rail the four devices do not all stay saturated at 100 uA. At ss_cold with IB = 20 uA the Z output resistance is 8.7 kOhm at 0.3 V and 152 kOhm at 2.7 V, against 100 times R2. This is still open and is listed as pending. The cascode gate references must move closer to the rails, or the idle current must fall with a wider pair.
