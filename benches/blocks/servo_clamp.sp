* ---------------------------------------------------------------------------
* servo_clamp.sp    servo correction range under a held error
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../cells/servo.spice

.param vdd=3.3 range=1
.param rin={range ? 2.45k : 12.25k} c1={range ? 6p : 12p} ib={range ? 5u : 1.25u}
.param ierr={2*ib} ibig={24*ib}
.temp 27

* supply and bias
VDD vdd 0 {vdd}
IB vdd ib {ib}

* filter stand-in
VIN vin 0 {vdd/2}
RS vin in 50
EIN x 0 in 0 1
RIN x nr {rin}
VRIN nr n1 0
C1 n1 0 {c1}
IERR 0 n1 pwl(0 {ierr} 10u {ierr} 11u {ibig} 3m {ibig} 3.001m {-ibig} 6m {-ibig})
EOUT out 0 n1 0 1
CL out 0 5p

XS in out n1 ib vdd 0 servo

.control
set num_threads=1
option method=gear reltol=1e-4
foreach r 1 0
  alterparam range=$r
  reset
  tran 2u 6m
  meas tran ineg find i(vrin) at=2.99m
  meas tran ipos find i(vrin) at=5.99m
  let pos_ua=-ipos*1e6+24*@ib[dc]*1e6
  let neg_ua=-ineg*1e6-24*@ib[dc]*1e6
  set pos$r = "$&pos_ua"
  set neg$r = "$&neg_ua"
end
echo "clamp10_pos_ua = $pos1"
echo "clamp10_neg_ua = $neg1"
echo "clamp1_pos_ua = $pos0"
echo "clamp1_neg_ua = $neg0"
.endc
.end
