* ---------------------------------------------------------------------------
* servo_output.sp    servo output resistance, capacitance and noise
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../cells/servo.spice

.param vdd=3.3 range=1 level=0
.param rin={range ? 2.45k : 12.25k} ib={range ? 5u : 1.25u}
.param ierr={2*ib} vcorr={level ? vdd-0.3 : 0.3}
.temp 27

* supply and bias
VDD vdd 0 {vdd}
IB vdd ib {ib}

* input held, output pin closed through the correction current at DC only
VIN vin 0 dc {vdd/2} ac 0
RS vin in 50
HSENSE sense in VCORR {rin}
VERR err sense {ierr*rin}
LB err sout 1e6
CB sout 0 1

* output held at a fixed voltage, current read through a transimpedance
VCORR nc 0 dc {vcorr} ac 1
XS in sout nc ib vdd 0 servo
HNOISE inoise 0 VCORR 1

.control
set num_threads=1
foreach r 1 0
  alterparam range=$r
  foreach k 0 1
    alterparam level=$k
    alterparam vdd=3.0
    reset
    ac dec 1 10 1e6
    let icorr=i(vcorr)
    let rout=1/mag(icorr[0])/1e6
    let cout=abs(imag(icorr[5]))/(2*pi*1e6)*1e15
    set rout$r$k = "$&rout"
    set cout$r$k = "$&cout"
  end
end
alterparam range=1
alterparam level=0
alterparam vdd=3.3
reset
noise v(inoise) VIN dec 10 1e3 1e6

setplot previous
let spectrum=onoise_spectrum*1e12
let in10k=spectrum[10]
let in100k=spectrum[20]
echo "rout10_low_mohm = $rout10"
echo "rout10_high_mohm = $rout11"
echo "rout1_low_mohm = $rout00"
echo "rout1_high_mohm = $rout01"
echo "cout10_low_ff = $cout10"
echo "cout10_high_ff = $cout11"
echo "noise10_10k_pa = $&in10k"
echo "noise10_100k_pa = $&in100k"
.endc
.end
