# Model notes

The model of the filter is a Python package (model/) built on numpy and scipy. It describes each conveyor by its port responses from a block run of the extracted ccii, and everything else in the filter by the admittance that the conveyor pins see, from a block run of the top level with the conveyors taken out. A nodal solution of the two gives the transfer function, the cutoff, the section values, the output noise and the distortion. All figures below are model output unless they are called transistor figures, and every run named here simulates the extracted ccii (build/pex/ccii.spice) with the schematic netlists of the other cells.

## 1 Model

Each conveyor is a hybrid three-port whose parameters are complex responses from 1 kHz to 1 GHz, taken from benches/model/ccii_port.sp at the same corner, range and input level. With I_X the current out of X and I_Z the current out of Z, the equations are the following.

```
V_X = alpha V_Y - z_x I_X + mu V_Z
I_Z = gamma V_Y + beta I_X - y_z V_Z
I_Y = y_y V_Y + h_yx I_X + h_yz V_Z
```

The voltage gain is alpha, the X impedance z_x (its real part at low frequency is the X resistance), the current gain beta and the Z admittance y_z. The term gamma is the current that Z copies from the conveyor's own X node, mostly its Miller capacitors, and mu, h_yx and h_yz are the small reverse terms. Noise is a voltage e_n in series with Y and a current i_z at Z. The Z record also holds e_n copied through gamma, so that share is taken out of i_z before use.

The rest of the filter is the network that model/netlist.py writes from top/aafilter.spice, with the three conveyor instances taken out and their pins brought out. A node that an X pin drives is held at the level by a source, and n1 and n2, whose level the network sets, are driven through 1 µF so that the servo's loop stays closed at DC. Each node is driven in turn, and the admittance matrix is I V⁻¹ from all the runs' node currents and voltages, so the coupling capacitors drop out. The thermal noise of the network follows from its admittance as 2kT(Y + Yᴴ). For the noise record, .noise at each node gives the excess over it (servo, bias), which is added at that node.

The block runs that the model takes are listed below.

| Run | Deck | What it gives |
|---|---|---|
| Network | written by model/netlist.py | Admittance at X1, n1, n2, X2 and OUT, the conveyors' IB currents, and node noise for the records |
| Ports | benches/model/ccii_port.sp | alpha, z_x, mu, gamma, beta, y_z, y_y, h_yx, h_yz, and e_n and i_z for the records |
| Followers | benches/model/ccii_follower.sp | DC transfer of a follower with Z on X, 2 mV steps, both ranges (records only) |

The ports run takes its bias current from an ideal source set to the current that the filter's bias block delivers in the network run, because the bias block in the ports run lost Newton's operating point at ss_cold (section 7). The three conveyors are the same cell on equal bias lines at the same level, so one ports run serves all three. The bench's 50 Ω source and 5 pF load are added to the nodal matrix.

The cutoff is found as benches/ac.sp finds it, as the first -3 dB point against the gain at a hundredth of the nominal cutoff (100 kHz or 10 kHz), with the crossing solved on the continuous model instead of between grid points. The section values are read from the network and the feedback conveyor at ten times that frequency. C1 is the capacitance at X2 times beta plus the conveyor's copied capacitance, C2 holds the Y pins on n2, and f0 and Q follow from the architecture's section 1. The section is not second order (the conveyors add poles near three times the cutoff), so these are the values of the passives that the conveyors see, not a fit of the response.

## 2 Bench

The model bench (`[[bench]] name = "model"` in signoff/aafilter.toml) is a command, `python3 -m model.bench`, that lists every cell of the filter in `cell`, so that $SIGNOFF_NETLIST holds the extracted ccii and the schematic netlists of the other cells, as in the other benches. At each corner it runs the network and ports decks, then benches/ac.sp with its top-level include replaced by the same header and cells, and compares. It exits non-zero when a run fails, a record is missing or unparsed, or an operating point takes the transient fallback, and it prints nothing judged before every case is computed.

The figures that it prints for each range (10, 1) and level (low, mid, high) are listed below. Only cutoff_err_pct is judged.

| Figure | Meaning |
|---|---|
| cutoff_err_pct | Model cutoff against transistor cutoff, in % |
| model_fcR_L_mhz, ngspice_fcR_L_mhz | The two cutoffs |
| model_gainR_L, model_peakingR_L_db | Gain at the reference frequency and peaking above it |
| sectionR_L_f0_mhz, _q, _rin_kohm, _r2_kohm, _c1_pf, _c2_pf, _cn1_pf | Section values of section 1 |
| cciiR_L_alpha, _beta, _rx_ohm, _lx_uh, _gz_us, _cz_ff, _cy_ff, _ccopy_ff | Conveyor figures at the reference frequency and at ten times it |
| cutoff_err_worst_pct | The error of largest magnitude, for reading only |

One corner took 69 s to 98 s of one core in the runs of section 3, of which the whole filter's ac took 37 s to 65 s.

## 3 Cutoff against the transistors

The table below gives the model cutoff, the transistor cutoff and the error in %, from `signoff sim signoff/aafilter.toml model --corner CORNER` at each corner of this revision.

| Corner | 10 MHz range, 0.3 V | VDD/2 | VDD - 0.3 V | 1 MHz range, 0.3 V | VDD/2 | VDD - 0.3 V |
|---|---|---|---|---|---|---|
| tt | 9.8542 / 9.8543 (-0.000) | 10.1783 / 10.1779 (0.004) | 9.9070 / 9.9062 (0.009) | 1.0068 / 1.0068 (0.004) | 1.0193 / 1.0193 (0.003) | 1.0075 / 1.0075 (0.003) |
| ss_cold | 8.8258 / 8.8257 (0.001) | 9.2380 / 9.2379 (0.001) | 8.7728 / 8.7720 (0.009) | 0.8676 / 0.8676 (0.003) | 0.8741 / 0.8741 (0.002) | 0.8686 / 0.8686 (0.002) |
| ss_hot | 8.0698 / 8.0700 (-0.002) | 8.4087 / 8.4086 (0.001) | 8.0625 / 8.0613 (0.015) | 0.8360 / 0.8359 (0.005) | 0.8449 / 0.8449 (0.003) | 0.8415 / 0.8415 (-0.000) |
| ff_cold | 11.8819 / 11.8821 (-0.002) | 12.2847 / 12.2844 (0.002) | 12.0509 / 12.0502 (0.006) | 1.2146 / 1.2146 (0.001) | 1.2360 / 1.2359 (0.003) | 1.2086 / 1.2086 (0.004) |
| ff_hot | 10.9855 / 10.9889 (-0.031) | 11.5988 / 11.5985 (0.003) | 11.0371 / 11.0311 (0.055) | 1.1784 / 1.1784 (-0.004) | 1.1972 / 1.1972 (0.003) | 1.1742 / 1.1741 (0.004) |

The largest error is 0.055 %, against ±5 %. At tt in the 10 MHz range the section values are Rin 1.93 kΩ, R2 7.21 kΩ, C1 6.10 pF and C2 1.93 pF at VDD/2, which give f0 = 12.43 MHz and Q = 0.724. The conveyors' lag brings the cutoff down to 10.18 MHz, 18 % below f0. In the 1 MHz range f0 is 1.05 MHz and the cutoff 1.02 MHz.

## 4 Distortion

The distortion record has two parts. The static part runs the tone through the followers' DC transfer (CCII1, the section's linear path to n2, CCII3). The dynamic part is quasi-static. The quadrature part of the small-signal response, Im H(f; v), is taken at the instantaneous level of the tone and interpolated between model runs at 28 levels, 0.3 V to 3.0 V in 0.1 V steps (`make model-levels`). It holds for tones well below the cutoff and below slewing.

The table below compares the model with transistor runs of benches/model/thd_point.sp (whole filter, THD by tools/thd.py over harmonics 2 to 11) at tt, from `make model-records`. Amplitudes are peak values about VDD/2.

| Range | Amplitude | Tone | Transistors | Model | Followers' DC part | Dynamic part |
|---|---|---|---|---|---|---|
| 10 MHz | 0.3 V | 100 kHz | -89.5 dB | -89.2 dB | -126.8 dB | -89.2 dB |
| 10 MHz | 0.6 V | 100 kHz | -70.5 dB | -70.6 dB | -91.2 dB | -70.6 dB |
| 10 MHz | 1.2 V | 100 kHz | -67.9 dB | -68.3 dB | -92.3 dB | -68.3 dB |
| 10 MHz | 1.2 V | 1 MHz | -39.1 dB | -48.5 dB | -92.7 dB | -48.5 dB |
| 1 MHz | 1.2 V | 100 kHz | -60.2 dB | -64.1 dB | -105.2 dB | -64.1 dB |

The model meets the transistors within 0.4 dB at every 100 kHz point of the 10 MHz range, and within 4.0 dB in the 1 MHz range. It misses the 1 MHz tone by 9.4 dB. At that tone the input slope reaches 7.5 V/µs, close to the 6 V/µs at which CCII1 slews at ss_cold while its n pair works (doc/notes/aafilter.md, section 7), and a small-signal model cannot hold slewing. The slew rate at tt was not measured here. THD at full swing above about 300 kHz in the 10 MHz range is therefore not taken from the model. The followers' DC nonlinearity alone stays below -88 dB at every amplitude, so the specification's distortion comes from the dynamic part, that is from how the small-signal response moves with the level. THD against amplitude does not rise steadily. In the 10 MHz range it rises from -89 dB at 0.3 V to -71 dB at 0.55 V, once the tone's peak crosses the input pairs' handover near 2.15 V, and then creeps to -68 dB at 1.35 V (doc/model_thd.png). In the 1 MHz range it reaches -63 dB at 0.8 V. At 1.2 V it rises by 6 dB per octave of tone frequency, from -87 dB at 10 kHz to -49 dB at 900 kHz in the 10 MHz range and from -84 dB at 10 kHz to -56 dB at 300 kHz in the 1 MHz range.

A first model with three levels (0.3 V, VDD/2, VDD - 0.3 V) and a parabola between them gave -86.8 dB, -80.0 dB, -73.1 dB, -54.6 dB and -81.8 dB at the five points, so it missed the handover by up to 20 dB. The 28 levels were added for the records. The model bench keeps the three levels, because it only needs the cutoff.

The transistor THD of the thd bench (-69.03 dB at tt, on the conveyor that returned the whole diverted tail through mirrors) did not move when the transient's reltol was tightened from 1e-4 to 1e-6 (largest difference between the two records 18 µV), so it is not a simulator tolerance.

## 5 Noise

The table below compares the output noise from 1 kHz to 100 MHz in the 10 MHz range at VDD/2 at tt, from `make model-records` (benches/model/noise_spectrum.sp on the whole filter against the model with the noise densities of the block runs).

| Source | Output noise |
|---|---|
| Transistors, .noise total (onoise_total) | 162.2 µV |
| Transistors, the same spectrum integrated as the model is | 162.3 µV |
| Model, total | 167.0 µV |
| Model, CCII3 input voltage noise | 108.9 µV |
| Model, CCII2 Z current noise | 92.5 µV |
| Model, network (resistors, switches, servo, bias) | 62.9 µV |
| Model, CCII1 input voltage noise | 45.4 µV |
| Model, CCII2 input voltage noise | 29.0 µV |
| Model, CCII3 Z current noise | 24.6 µV |
| Model, source resistor and CCII1 Z current | 3.0 µV and 2.8 µV |

The two spectra agree within 1.1 % from 1 kHz to 10 MHz, and within 0.5 % from 2 kHz. Above the cutoff the model reads 1.4 % high at 25 MHz and 12 % high at 63 MHz, where the correlation between a conveyor's X and Z noise, which the model leaves out, matters (doc/model_noise.png).

## 6 Planted fault

The fault tests/faults/ccii_zpair_narrow.patch sizes the replica output devices of Z at three quarters of the X pair (288 µm with 24 fingers and 96 µm with 12 fingers) in the drawn schematic cells/ccii.sch and layout/ccii.tcl alike. Its [[fault]] entry remakes the ccii netlist, GDS and extraction, and expects spec:cutoff_10m_typ to fail. In `signoff run signoff/aafilter.toml --only faults` the patched copy built, extracted clean and read 8.98 MHz to 9.06 MHz for ac.fc10_mhz at tt, against 9.5 MHz to 10.5 MHz. That run was stopped during its clean reference run, which runs every row at every corner, so the existing noise fault and the clean reference were not finished there.

The model bench on a patched copy (`signoff sim signoff/aafilter.toml model --corner tt`), run on the conveyor that returned the whole diverted tail through mirrors (doc/notes/ccii.md, section 15), moved as listed below, and still followed the transistors within 0.024 %.

| Figure at tt, VDD/2 | Clean | Patched |
|---|---|---|
| ccii10_mid_beta | 1.000 | 0.767 |
| ccii10_mid_ccopy_ff | 3194 | 2477 |
| section10_mid_c1_pf | 6.11 | 4.71 |
| section10_mid_q | 0.720 | 0.632 |
| model_fc10_mid_mhz (ngspice_fc10_mid_mhz) | 9.860 (9.860) | 9.024 (9.025) |
| model_fc1_mid_mhz (ngspice_fc1_mid_mhz) | 1.010 (1.010) | 0.892 (0.892) |
| cutoff_err_worst_pct | 0.010 | 0.024 |

## 7 Failures met on the way

### 7.1 Servo wound up in the network run

The first network run held every conveyor node at the level with a source. In the 10 MHz range at VDD - 0.3 V the model then read 9.41 MHz against 9.82 MHz (-4.2 %) and a gain of 0.994. With X1 and n1 held at the same voltage the servo's loop was open, and its integrator wound up to its clamp, which changed the CORR stage's admittance. The nodes that the network sets (n1, n2) are now driven through coupling capacitors, which leaves the servo's loop closed at DC, and every case then agreed within 0.02 %.

### 7.2 One-farad coupling

The coupling capacitors were first 1 F. On the behavioural section of tests/cases the network's capacitances then came out 4e-5 wrong, because 1 F at 1 GHz left the ac matrix badly conditioned. With 1 µF and the admittance taken as I V⁻¹ from the measured node voltages the error fell to 1e-9.

### 7.3 Bias block in the ports run

The ports run first took its IB from the filter's bias block. At ss_cold in the 10 MHz range at VDD/2 and at ff_cold, Newton iteration, gmin and source stepping failed and ngspice took the transient fallback, which the bench refuses. An ideal source, or node shunts of 1 TΩ with a node set on Z, or a gmin factor of 10 each converged there. The run now uses an ideal source set to the current that the bias block delivers in the network run (20.32 µA and 5.08 µA at tt), which keeps the sign-off's options.

### 7.4 Second-order fit

Q was first taken from a second-order fit of the model's response. It gave Q = 2.2 and f0 = 6.9 MHz in the 10 MHz range, because the conveyors' poles near 30 MHz make the response fourth order in effect, and fits of third to fifth order gave Q from 0.65 to 0.86 depending on the order and the band. Q and f0 are now the section values of section 1, and the peaking is printed beside them.

### 7.5 Layout-only fault

The fault was first a patch of layout/ccii.tcl alone. The fault's build stopped at `signoff extract`, which refuses a layout that does not match its schematic, so the filter was never simulated and the fault would count as a crash. The patch now changes the cell source and the schematic with the layout.

### 7.6 Noise record without data

The noise record first stopped with "no data saved for Noise analysis", because the deck's `save v(out)` left nothing for .noise to save. The line was removed.
