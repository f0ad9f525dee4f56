* ---------------------------------------------------------------------------
* aafilter.spice    ADC input filter, analog top level
* ---------------------------------------------------------------------------
* Hand-written. The leaf cells come from their xschem schematics.

* ===========================================================================
* Core with every conveyor loop and the servo sense brought out
* ===========================================================================
.subckt aafilter_core IN OUT RANGE IREF VDD VDDL VSS X1 XS1 X2 XS2 XS3 OS

* range control
xlevel    RANGE RNG_H RNG_HB VDDL VDD VSS lvlshift
xbias     IREF RNG_H RNG_HB IB1 IB2 IB3 IBS VDD VSS bias

* input follower, Rin and C1
xccii1    IN X1 XS1 X1 IB1 VDD VSS ccii
xrin      X1 N1 RNG_H RNG_HB VDD VSS rbank_in
xc1a      N1 RNG_H RNG_HB VDD VSS cbank
xc1b      N1 RNG_H RNG_HB VDD VSS cbank
xc1c      N1 RNG_H RNG_HB VDD VSS cbank

* feedback conveyor, C1' at X2 and Z2 into n1
xccii2    N2 X2 XS2 N1 IB2 VDD VSS ccii
xc1pa     X2 RNG_H RNG_HB VDD VSS cbank
xc1pb     X2 RNG_H RNG_HB VDD VSS cbank
xc1pc     X2 RNG_H RNG_HB VDD VSS cbank

* R2 and C2
xr2       N1 N2 RNG_H RNG_HB VDD VSS rbank_r2
xc2       N2 RNG_H RNG_HB VDD VSS cbank

* Z2 also copies the current of CCII2's two Miller networks, so n1 gets two
* equal networks and n2 a third of one, which keeps C1 = C1' = 3 C2 in both
* ranges.
xbal1a    N1 B1A VSS rppd w=1u l=19u m=1 b=0
xbal1b    N1 B1B VSS rppd w=1u l=19u m=1 b=0
xbal1ac   B1A VSS cap_cmim w=26u l=26u m=1
xbal1bc   B1B VSS cap_cmim w=26u l=26u m=1
xbal2     N2 B2 VSS rppd w=1u l=57u m=1 b=0
xbal2c    B2 VSS cap_cmim w=15u l=15u m=1

* output buffer
xccii3    N2 OUT XS3 OUT IB3 VDD VSS ccii

* DC servo
xservo    IN OS N1 IBS VDD VSS servo

* wire loads
xwn1      N1 VSS cparasitic C=40f
xwn2      N2 VSS cparasitic C=40f
xwx2      X2 VSS cparasitic C=30f
xwout     OUT VSS cparasitic C=50f
.ends aafilter_core

* ===========================================================================
* Filter
* ===========================================================================
.subckt aafilter IN OUT RANGE IREF VDD VDDL VSS
xcore     IN OUT RANGE IREF VDD VDDL VSS X1 X1 X2 X2 OUT OUT aafilter_core
.ends aafilter
