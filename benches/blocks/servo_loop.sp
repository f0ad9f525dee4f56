* ---------------------------------------------------------------------------
* servo_loop.sp    servo loop time constant and phase margin
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../cells/servo.spice

.param vdd=3.3 range=1
.param rin={range ? 2.45k : 12.25k} c1={range ? 6p : 12p} ib={range ? 5u : 1.25u}
.param ierr={2*ib}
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
IERR 0 n1 {ierr}
EOUT out 0 n1 0 1
CL out 0 5p

* loop break at the sense input
LB out sout 1e6
CB sout ac 1
VAC ac 0 dc 0 ac 1

XS in sout n1 ib vdd 0 servo

.control
set num_threads=1
option method=gear reltol=1e-4

* loop gain, both ranges
foreach r 1 0
  alterparam range=$r
  reset
  op
  let idd=-i(vdd)*1e6
  set idd$r = "$&idd"
  ac dec 40 0.01 1e7
  let gain=-v(out)/v(sout)
  let gmag=mag(gain)
  let gph=180/pi*cph(gain)
  meas ac fc when gmag=1
  meas ac phase find gph at=fc
  let tau_us=1e6/(2*pi*fc)
  let gdc=gmag[0]
  let pm=180+phase
  set tau$r = "$&tau_us"
  set pm$r = "$&pm"
  set gdc$r = "$&gdc"
end

echo "tau10_us = $tau1"
echo "pm10_deg = $pm1"
echo "tau1_us = $tau0"
echo "pm1_deg = $pm0"
echo "loopdc10 = $gdc1"
echo "loopdc1 = $gdc0"
echo "idd10_ua = $idd1"
echo "idd1_ua = $idd0"
.endc
.end
