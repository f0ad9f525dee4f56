* ---------------------------------------------------------------------------
* model_top.spice    ideal section in the shape of the filter's top level
* ---------------------------------------------------------------------------
* Hand-written. The values come from .params of the test.

.subckt aafilter_core IN OUT RANGE IREF VDD VDDL VSS X1 XS1 X2 XS2 XS3 N1 OS

* bias lines
xib1      VDD IB1 ideal_isrc i=20u
xib2      VDD IB2 ideal_isrc i=20u
xib3      VDD IB3 ideal_isrc i=20u

* input follower, Rin and C1
xccii1    IN X1 XS1 X1 IB1 VDD VSS ccii
xrin      X1 N1 ideal_res r={rin}
xc1       N1 VSS ideal_cap c={c1}

* feedback conveyor, C1' at X2 and Z2 into n1
xccii2    N2 X2 XS2 N1 IB2 VDD VSS ccii
xc1p      X2 VSS ideal_cap c={c1p}

* R2 and C2
xr2       N1 N2 ideal_res r={r2}
xc2       N2 VSS ideal_cap c={c2}

* output buffer
xccii3    N2 OUT XS3 OUT IB3 VDD VSS ccii
.ends aafilter_core

.subckt aafilter IN OUT RANGE IREF VDD VDDL VSS
xcore     IN OUT RANGE IREF VDD VDDL VSS X1 X1 X2 X2 OUT N1 N1 aafilter_core
.ends aafilter
