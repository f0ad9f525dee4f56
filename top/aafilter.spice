* ---------------------------------------------------------------------------
* aafilter.spice    ADC input filter, analog top level
* ---------------------------------------------------------------------------
* Hand-written. The leaf cells come from their xschem schematics.

* ===========================================================================
* Core with every conveyor loop and the servo sense brought out
* ===========================================================================
.subckt aafilter_core IN OUT RANGE IREF VDD VDDL VSS X1 XS1 X2 XS2 XS3 N1 OS

* range control
xlevel    RANGE RNG_H RNG_HB VDDL VDD VSS lvlshift
xbias     IREF RNG_HB IB1 IB2 IB3 IBS NR PG VDD VSS bias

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

* X2 drives only capacitors, so it has no DC path of its own, and ngspice's
* gmin stepping lost the operating point without one. The resistor carries
* only CCII2's offset current at DC.
xhold2    X2 N2 VSS rhigh w=0.5u l=100u m=1 b=0

* R2 and C2
xr2       N1 N2 RNG_H RNG_HB VDD VSS rbank_r2
xc2       N2 RNG_H RNG_HB VDD VSS cbank

* Z2 also copies the current of CCII2's two Miller capacitors (2.7 pF), so
* n1 needs that much more fixed load than X2 and n2 a third of it. The servo's
* sense resistor and output put 1.55 pF on n1 beyond what xtrim2 balances, so
* n1's own capacitor is the 1.15 pF left over.
xbal1a    N1 VSS cap_cmim w=27.7u l=27.7u m=1
xbal2     N2 VSS cap_cmim w=24u l=24u m=1

* X2 carries less fixed load than n1 (Z2, the servo input), so it gets the
* difference as its own capacitor.
xtrim2    X2 VSS cap_cmim w=21u l=21u m=1

* output buffer
xccii3    N2 OUT XS3 OUT IB3 VDD VSS ccii

* DC servo on the voltage across Rin
xservo    X1 OS N1 IBS VDD VSS servo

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
xcore     IN OUT RANGE IREF VDD VDDL VSS X1 X1 X2 X2 OUT N1 N1 aafilter_core
.ends aafilter
