# lvlshift design notes

All figures in these notes come from ngspice runs of the schematic netlists (no extracted layout), at the corner and bias given with each.

## 1 Power-up state

The first cut relied on a 2:1 ratio between the two current-limited pull-ups to make XA win while VDD ramps with VDDL absent. At ss, -40 °C and 3.6 V it came up the wrong way: XB rose with VDD and RNG_H followed it up to 2.4 V before the latch flipped. A 7 µm by 7 µm cap_cmim from XA to VDD and one from XB to VSS now set the state while every device is still in subthreshold, and the keeper then holds XB low. With the pull-up ratio reversed to favour XB by eight times, RNG_H still stays below 4 mV during the 50 µs ramp.
