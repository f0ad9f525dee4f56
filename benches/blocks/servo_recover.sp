* ---------------------------------------------------------------------------
* servo_recover.sp    servo recovery after the input is held at VSS
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../cells/servo.spice

.param vdd=3.3 range=1
.param rin={range ? 2.45k : 12.25k} c1={range ? 6p : 12p} ib={range ? 5u : 1.25u}
.param ierr={2*ib} swing=0.2
.temp 27

* supply and bias
VDD vdd 0 {vdd}
IB vdd ib {ib}

* filter stand-in
VIN vin 0 pwl(0 1.65 50u 1.65 51u 0 250u 0 251u 1.65)
RS vin in 50
EIN x 0 in 0 1
RIN x n1 {rin}
C1 n1 0 {c1}
IERR 0 n1 {ierr}

* The output buffer cannot reach the rails, so the servo winds up while
* the input is held at VSS.
BOUT out 0 v=min(max(v(n1), {swing}), {vdd-swing})
CL out 0 5p

XS in out n1 ib vdd 0 servo

.control
set num_threads=1
option method=gear reltol=1e-4
foreach r 1 0
  alterparam range=$r
  reset
  tran 0.5u 4m
  let err=abs(v(out)-v(in))
  meas tran tlast when err=1m cross=last
  let trec_us=(tlast-251u)*1e6
  set trec$r = "$&trec_us"
end
echo "recover10_us = $trec1"
echo "recover1_us = $trec0"
.endc
.end
