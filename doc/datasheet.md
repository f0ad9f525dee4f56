# ADC Input Filter (aafilter) Datasheet

## 1 Description

The aafilter is a unity-gain second-order Butterworth low-pass for the input of a SAR ADC on IHP SG13G2. It takes a rail-to-rail input, has a cutoff of 10 MHz or 1 MHz selected by one logic pin, and buffers its output into the SAR's 5 pF sampling capacitor. It runs from 3.0 V to 3.6 V and from -40 C to 85 C on the 3.3 V sg13_hv devices.

The section is a Sallen-Key low-pass built from three identical second-generation current conveyors (CCII+), the kit's rppd resistors and grounded cap_cmim capacitors, so every signal node sits near the input voltage and the input is linear from 0.3 V to VDD - 0.3 V. A slow DC servo holds the DC current in Rin at zero, which removes the quiescent Z error of the feedback conveyor. The range logic range_ctrl, in the VDDL domain, synchronises the range request, applies it and raises READY once the output has settled.

## 2 Block diagram

CCII1 follows IN at X1 and drives the section through Rin. CCII2 drives C1' from X2 and injects a copy of that current into n1 from Z, which makes the feedback capacitor of the section out of grounded capacitors only. CCII3 buffers n2 into the load.

```
            rbank_in Rin        rbank_r2 R2
 IN --[Y  CCII1 X]--/\/\--+------/\/\/\----+--[Y  CCII3 X]--+-- OUT
                 |X1       | n1             | n2             |
                 |  C1  3 cbank + 2 Cc   C2 cbank + Cc'      5 pF (SAR)
                 |         |                |
                 |         +--[Z  CCII2  Y]-+
                 |         |       X2
                 |         |       +-- C1' 3 cbank (+ Miller Cc in CCII2)
                 |         |
                 +-[servo: integrates V(X1) - V(n1)]--> correction current into n1

 RANGE_SEL --[range_ctrl]-- RANGE --[lvlshift]-- RNG_H, RNG_HB --> banks, bias
                      +---- READY
 IREF  --[bias]------ IB1..IB3 (20 uA or 5 uA), IBS (5 uA or 1.25 uA)
```

## 3 Pins

The analog top level, aafilter, and the range logic, range_ctrl, have the pins listed below.

| Pin       | Block      | Direction | Level            | Description                                        |
|-----------|------------|-----------|------------------|----------------------------------------------------|
| VDD       | aafilter   | supply    | 3.0 V to 3.6 V   | Analog supply                                      |
| VSS       | both       | ground    | 0 V              | Common ground                                      |
| VDDL      | both       | supply    | 1.08 V to 1.32 V | Logic supply                                       |
| IN        | aafilter   | input     | 0 V to VDD       | Filter input, linear from 0.3 V to VDD - 0.3 V     |
| OUT       | aafilter   | output    | 0 V to VDD       | Buffered output into 5 pF                          |
| IREF      | aafilter   | input     | 10 uA            | Reference current into the IP                      |
| RANGE     | aafilter   | input     | VDDL logic       | Applied range from range_ctrl, 1 selects 10 MHz    |
| CLK       | range_ctrl | input     | VDDL logic       | Clock, 50 MHz at most                              |
| RST_N     | range_ctrl | input     | VDDL logic       | Reset, active low                                  |
| BIAS_OK   | range_ctrl | input     | VDDL logic       | High while the filter is biased, low holds reset   |
| RANGE_SEL | range_ctrl | input     | VDDL logic       | Requested range, asynchronous, 1 selects 10 MHz    |
| READY     | range_ctrl | output    | VDDL logic       | High once OUT has settled after the last change    |

## 4 Operating conditions

The characteristics of section 5 hold under the conditions below, at the five corners of the sign-off: tt (3.3 V, 27 C), ss_cold and ss_hot (slow devices, 3.0 V, -40 C and 85 C, passives at their worst case) and ff_cold and ff_hot (fast devices, 3.6 V, -40 C and 85 C, passives at their best case).

| Parameter          | Value                                              |
|--------------------|----------------------------------------------------|
| Supply VDD         | 3.0 V to 3.6 V                                     |
| Logic supply VDDL  | 1.08 V to 1.32 V                                   |
| Temperature        | -40 C to 85 C                                      |
| IREF               | 10 uA, 10 MOhm source resistance                   |
| Input source       | 50 Ohm                                             |
| Load               | 5 pF                                               |

## 5 Electrical characteristics

Every row of the specification and of the project's own configuration is listed below with its limit, its typical figure (tt, the range over its cases), its worst figure over the five corners with the corner, and the margin to the limit. The transistor rows come from the whole filter with the extracted ccii and the schematic netlists of the other cells. Offset rows are three sigma of 30 fixed mismatch samples at tt. The model row compares the Python model with the transistor ac run at the same corner.

<!-- characteristics: begin -->
Generated by tools/datasheet.py from the clean-clone run of .ci/run on this revision (signoff run signoff/aafilter.toml, env -i with an empty HOME, 27 minutes 56 seconds in all on eight cores). A negative margin is a miss.

| Parameter | Unit | Limit | Typical | Worst | At | Margin | Source |
|---|---|---|---|---|---|---|---|
| both range lines at full swing after a RANGE edge, slow cold, VDD 3.6 V, VDDL 1.08 V | ns | 20 or less | not run at tt | 6.1407 | ss_cold | 13.859 | transistors, extracted ccii |
| -3 dB cutoff, 10 MHz range, typical | MHz | 9.5 to 10.5 | 9.8543 to 10.178 | 10.178 | tt | 0.3221 | transistors, extracted ccii |
| -3 dB cutoff, 10 MHz range | MHz | 7.5 to 12.5 | 9.8543 to 10.178 | 12.284 | ff_cold | 0.2156 | transistors, extracted ccii |
| -3 dB cutoff, 1 MHz range, typical | MHz | 0.95 to 1.05 | 1.0068 to 1.0193 | 1.0193 | tt | 0.03074 | transistors, extracted ccii |
| -3 dB cutoff, 1 MHz range | MHz | 0.75 to 1.25 | 1.0068 to 1.0193 | 1.2359 | ff_cold | 0.01406 | transistors, extracted ccii |
| DC gain, 10 MHz range, every 0.1 V chord of the input window |  | 0.98 to 1.01 | 0.99999 to 1.0003 | 1.0021 | ff_hot | 0.00788 | transistors, extracted ccii |
| DC gain, 1 MHz range, every 0.1 V chord of the input window |  | 0.98 to 1.01 | 0.99998 to 1.0001 | 1.0002 | ff_hot | 0.00977 | transistors, extracted ccii |
| THD, 2.4 Vpp 100 kHz, 10 MHz range | dB | -50 or less | -67.95 | -63.05 | ss_cold | 13.05 | transistors, extracted ccii |
| THD, 2.4 Vpp 100 kHz, 10 MHz range, typical (stretch) | dB | -60 or less | -67.95 | -67.95 | tt | 7.95 | transistors, extracted ccii |
| settling to 1 mV, 1 V step, 10 MHz range | ns | 300 or less | 230.53 to 288.5 | 349.98 | ss_cold | -49.978 | transistors, extracted ccii |
| settling to 1 mV, 1 V step, 1 MHz range | ns | 3000 or less | 1879.9 to 2194.3 | 2653.6 | ss_cold | 346.42 | transistors, extracted ccii |
| output offset at 0.3 V, 10 MHz range | mV | -15 to 15 | -10.966 to 9.1645 | -10.966 | tt | 4.0335 | transistors, extracted ccii |
| output offset at VDD/2, 10 MHz range | mV | -15 to 15 | -9.2929 to 7.7799 | -9.2929 | tt | 5.7071 | transistors, extracted ccii |
| output offset at VDD - 0.3 V, 10 MHz range | mV | -15 to 15 | -10.565 to 10.135 | -10.565 | tt | 4.4349 | transistors, extracted ccii |
| output offset at 0.3 V, 1 MHz range | mV | -15 to 15 | -11.232 to 9.1932 | -11.232 | tt | 3.7682 | transistors, extracted ccii |
| output offset at VDD/2, 1 MHz range | mV | -15 to 15 | -9.7884 to 8.0401 | -9.7884 | tt | 5.2116 | transistors, extracted ccii |
| output offset at VDD - 0.3 V, 1 MHz range | mV | -15 to 15 | -10.829 to 9.8128 | -10.829 | tt | 4.1706 | transistors, extracted ccii |
| output noise, 1 kHz to 100 MHz, 10 MHz range | uV | 250 or less | 159.37 to 170.19 | 185.9 | ff_hot | 64.096 | transistors, extracted ccii |
| supply current, 10 MHz range, typical | mA | 1.6 or less | 1.4937 | 1.4937 | tt | 0.1063 | transistors, extracted ccii |
| supply current, 1 MHz range, typical | mA | 0.45 or less | 0.4422 | 0.4422 | tt | 0.007804 | transistors, extracted ccii |
| rejection at ten times the cutoff, both ranges, typical | dB | 38 or more | 56.908 to 67.856 | 56.908 | tt | 18.908 | transistors, extracted ccii |
| rejection at ten times the cutoff, both ranges | dB | 34 or more | 56.908 to 67.856 | 49.847 | ff_cold | 15.847 | transistors, extracted ccii |
| phase margin of each conveyor loop | deg | 45 or more | 53.689 to 90.119 | 51.358 | ff_hot | 6.3581 | transistors, extracted ccii |
| gain margin of each conveyor loop | dB | 10 or more | 13.828 to 40.763 | 8.7473 | ff_cold | -1.2527 | transistors, extracted ccii |
| model cutoff against transistor cutoff, both ranges | % | -5 to 5 | -0 to 0.009 | 0.055 | ff_hot | 4.945 | model against the transistors |
| self-checking bench failures |  | 0 or less | 0 | 0 | tt | 0 | RTL in Icarus |
| outputs unknown after reset |  | 0 or less | 0 | 0 | tt | 0 | RTL in Icarus |
| setup and hold slack, slow and fast corners, 5 percent derate | ns | 0 or more | 0.108 | 0.108 | tt | 0.108 | routed layout of range_ctrl |
| routing and antenna violations after the stock flow |  | 0 or less | 0 | 0 | tt | 0 | routed layout of range_ctrl |
<!-- characteristics: end -->

The supply rows take the worst of the input at 0.3 V, VDD/2 and VDD - 0.3 V, which is VDD - 0.3 V, above the input pairs' handover. The table below gives each level at tt (`signoff sim signoff/aafilter.toml idd --corner tt` on this revision, extracted ccii).

| Input | 10 MHz range | 1 MHz range |
|---|---|---|
| 0.3 V | 1.350 mA | 0.400 mA |
| VDD/2 | 1.353 mA | 0.401 mA |
| VDD - 0.3 V | 1.494 mA | 0.442 mA |

## 6 Range switching and READY

A range change moves the bias, the resistor taps and the capacitor units at once. range_ctrl synchronises RANGE_SEL with two flip-flops and applies it as RANGE. READY falls as soon as RANGE_SEL differs from RANGE and rises 1,800,000 clocks after the last applied change or the release of reset, 36 ms at the fastest CLK of 50 MHz. BIAS_OK low holds range_ctrl in reset, with RANGE in the 1 MHz range. The detector that makes BIAS_OK from IREF and VDD is designed as the cell bias_ok, with VDD trips of 2.608 V to 2.896 V rising and 2.589 V to 2.876 V falling over the corners (block run benches/blocks/bias_ok.sp, schematic), but it is not placed in the filter yet.

The count covers the slowest recovery measured on the offset run's worst mismatch sample, which is listed below with the other recoveries (record benches/records/recovery.sp, whole filter with the extracted ccii, sample 20, VDD - 0.3 V). The record ran on the conveyor that returned the whole diverted tail through mirrors, whose sample 20 needed more correction than the servo's clamp gives. It has not been run on the present conveyor, on whose draws no sample of the offset run reaches the clamp.

| Case | ff_hot | ss_cold |
|---|---|---|
| Power-up in the 1 MHz range, integrator uncharged | 2.78 ms | 2.63 ms |
| Change from the 10 MHz range to the 1 MHz range | 1.8 us | 1.59 ms |
| Change from the 1 MHz range to the 10 MHz range | 0.63 us | 28.6 ms |

The last case at ss_cold starts from an integrator wound beyond the servo's clamp, because sample 20 needs more correction in the 1 MHz range than the clamp gives. Without mismatch the function bench with range_ctrl (benches/function_ready.sp) recovers within 1 mV 0.31 us to 0.42 us after a change to the 10 MHz range and 1.58 us to 2.29 us after a change back that rejoins capacitor units holding 0.3 V while the input sits at VDD - 0.3 V, over the five corners of a clean-clone sign-off run in which it was the function bench. In that run, and in the same bench on sample 20 at ss_cold and ff_hot (tools/seed_run.sh), OUT is within 0.0001 mV of its settled value when READY rises. Those runs used the same earlier conveyor.

## 7 Overload recovery

An input held at a rail for 20 us does not latch any block. After the release to 0.3 V (from VSS) or to VDD - 0.3 V (from VDD), OUT is back within 1 mV of its settled value after the times below. The hold at VDD begins 30 us (10 MHz range) or 100 us (1 MHz range) after a step from 0.3 V to VDD - 0.3 V, while the servo still settles, and from a settled start the 1 MHz recovery from VDD at ss_cold is longer. The times come from the block run benches/blocks/overload.sp of this revision (`tools/block.sh benches/blocks/overload.sp`, whole filter with the extracted ccii).

| Range | From VSS, ss_cold | From VSS, ff_hot | From VDD, ss_cold | From VDD, ff_hot |
|---|---|---|---|---|
| 10 MHz | 0.31 us | 0.30 us | 0.33 us | 0.31 us |
| 1 MHz | 14.1 us | 2.1 us | 1.8 us | 1.7 us |

A hold longer than 20 us within about 0.2 V of a rail lets the servo's integrator drift towards its clamp, and after a long hold OUT then fails to come within 1 mV for milliseconds once the input returns to the window.

## 8 Typical curves

The frequency and step responses of both ranges at the five corners come from the record benches/records/response.sp (`make plots`, whole filter with the extracted ccii). The ac runs at VDD/2 - 0.5 V, and the step goes from VDD/2 - 0.5 V to VDD/2 + 0.5 V. The 10 MHz range peaks by 0.22 dB to 0.30 dB and overshoots the 1 V step by 59 mV to 111 mV (74 mV at tt), and the 1 MHz range peaks by 0.04 dB at most and overshoots by 45 mV to 55 mV, against 43 mV for an ideal Butterworth section. The 10 MHz section's Q therefore lies above 0.707, because Rin and R2 sit below the plan's values for the conveyors' lag.

![Frequency response](response.png)

![Step response](step.png)

THD against amplitude at 100 kHz and the output noise spectrum come from the Python model at tt, built from block runs of the extracted ccii and the rest of the filter (`make model-records`, doc/notes/model.md), with the transistor points and the transistor .noise spectrum drawn beside them. At 2.4 Vpp the model gives -68.3 dB in the 10 MHz range and -64.1 dB in the 1 MHz range, against -67.9 dB and -60.2 dB on transistors. The integrated output noise is 167.0 uV from the model against 162.2 uV from .noise at VDD/2. The model misses the transistors' THD at 1 MHz and 2.4 Vpp in the 10 MHz range (-48.5 dB against -39.1 dB), where the input slope nears CCII1's slew rate.

![THD against amplitude, model](model_thd.png)

![Output noise spectrum, model](model_noise.png)

## 9 Layout

The ccii is drawn by layout/ccii.tcl with common-centroid input pairs and interdigitated output and replica pairs. It is clean in the kit's DRC deck and matches its schematic in LVS (`signoff run signoff/ccii.toml`). The other blocks are not drawn yet.

| Block | Size | Source |
|---|---|---|
| ccii, each of three | 80.9 um by 287.2 um, 23,237 um2 | drawn layout |

![ccii layout](ccii_layout.png)
