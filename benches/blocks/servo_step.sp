* ---------------------------------------------------------------------------
* servo_step.sp    servo loop time constant from a small current step
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../cells/servo.spice

.param vdd=3.3 range=1
.param rin={range ? 2.45k : 12.25k} c1={range ? 6p : 12p} ib={range ? 5u : 1.25u}
.param ierr={2*ib} istep={ib/5} tstep={range ? 2m : 6m}
.temp 27

* supply and bias
VDD vdd 0 {vdd}
IB vdd ib {ib}

* filter stand-in
VIN vin 0 {vdd/2}
RS vin in 50
EIN x 0 in 0 1
RIN x n1 {rin}
C1 n1 0 {c1}
IERR 0 n1 pwl(0 {ierr} {tstep} {ierr} {tstep+1n} {ierr+istep})
EOUT out 0 n1 0 1
CL out 0 5p

XS in out n1 ib vdd 0 servo

.control
set num_threads=1
option method=gear reltol=1e-4
foreach r 1 0
  alterparam range=$r
  reset
  if $r = 1
    tran 1u 3.5m
  else
    tran 2u 10m
  end
  let dev=v(out)-v(in)
  let tstep=@ierr[pwl][2]
  meas tran before find dev at=$&tstep
  let tafter=tstep+2u
  meas tran peak find dev at=$&tafter
  let target=before+(peak-before)/exp(1)
  meas tran tcross when dev=$&target cross=last
  let tau_us=(tcross-tstep)*1e6
  set tau$r = "$&tau_us"
end
echo "tau10_us = $tau1"
echo "tau1_us = $tau0"
.endc
.end
