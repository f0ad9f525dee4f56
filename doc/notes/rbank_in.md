# rbank_in and rbank_r2 design notes

All figures in these notes come from ngspice runs of the schematic netlists (no extracted layout), at the corner and bias given with each.

## 1 TG width

TG widths first scaled from a 0.1 V sweep of 5 µm fingers came out at 24.5 Ω of variation for the 10 MHz tap of rbank_in at ss_cold, exactly at the limit. The peak of the TG resistance lies near 1.9 V to 2.1 V at VDD = 3.0 V, between the sample points, and wider fingers conduct a little less per micrometre. The taps were resized from a 25 mV sweep with a 10 % margin, and the testbench samples the window more finely around 2 V.

## 2 PMOS well on the signal

Tying each TG PMOS well to its A terminal removes the body effect and would halve the TG area. It was not used, because in the off tap the drain then forward-biases against the well when the chain carries a step (about 0.8 V for a 1 V step in the 1 MHz range).

## 3 Measuring resistance

Off TGs leak a few nanoamperes into the chain at ff_hot (about 2 nA out of B at 0.3 V). A single 1 mV drop across the bank turned this into a 3 % error, so the testbench takes the resistance from two points 1 mV either side of the level.
