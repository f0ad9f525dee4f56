* ---------------------------------------------------------------------------
* servo_offset.sp    servo input offset, one mismatch seed
* ---------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../../cells/servo.spice
.option seed=1

.param vdd=3.3
.temp 27

* supply and bias
VDD vdd 0 {vdd}
IB vdd ib 5u

* filter stand-in
VIN vin 0 {vdd/2}
RS vin in 50
EIN x 0 in 0 1
RIN x n1 2.45k
C1 n1 0 6p
IERR 0 n1 10u
EOUT out 0 n1 0 1
CL out 0 5p

XS in out n1 ib vdd 0 servo

* Ranges are switched with alter, never with reset, so that every figure
* comes from the same mismatch draw.
.control
set num_threads=1
let vdd=@vdd[dc]
let levels=vector(3)
let levels[0]=0.3
let levels[1]=vdd/2
let levels[2]=vdd-0.3
foreach r 10 1
  if $r = 1
    alter IB dc=1.25u
    alter IERR dc=2.5u
    alter RIN 12.25k
    alter C1 12p
  end
  foreach k 0 1 2
    let level=levels[$k]
    alter VIN dc=$&level
    op
    let os=(v(out)-v(in))*1e3
    set os$r$k = "$&os"
  end
end
echo "os10_low_mv = $os100"
echo "os10_mid_mv = $os101"
echo "os10_high_mv = $os102"
echo "os1_low_mv = $os10"
echo "os1_mid_mv = $os11"
echo "os1_high_mv = $os12"
.endc
.end
