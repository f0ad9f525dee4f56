latch of n1 after the input visits a rail
* ---------------------------------------------------------------------------
* latch_rail.sp    rail recovery with CCII2 offset, 1 MHz range
* ---------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vddl=1.2 offset=-5m start=0 stop=1

.include ../../../build/pex/ccii.spice
.include ../../../build/netlist/servo.spice
.include ../../../build/netlist/bias.spice
.include ../../../build/netlist/lvlshift.spice
.include ../../../build/netlist/rbank_in.spice
.include ../../../build/netlist/rbank_r2.spice
.include ../../../build/netlist/cbank.spice
.include ../../../top/aafilter.spice

vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
* PWL because the supply ramp of the fallback operating point zeroes a DC-only source
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg
vrange range 0     0
vin    src   0     pwl(0 {start} 20u {start} 20.002u {stop})
rin    src   in    50

* The high case starts at VDD = 3.3 V, so the deck holds the tt supply only.
* CCII2's sense pin sits at X2 plus the offset, so X2 settles that far from Y
xcore  in out range iref vdd vddl 0 x1 x1 x2 xs2 out n1 n1 aafilter_core
voff   xs2   x2    {offset}
cload  out   0     5p

.option method=gear reltol=1e-4 rshunt=1e11

.control
set num_threads=1
optran 0 1 1 10n 20u 10u
save v(out) v(in) v(xcore.n1)
foreach case 1 2 3
  if $case = 1
    alterparam offset = -5m
    alterparam start = 0
    alterparam stop = 1
  end
  if $case = 2
    alterparam offset = 5m
    alterparam start = 3.3
    alterparam stop = 2.3
  end
  if $case = 3
    alterparam offset = 0
    alterparam start = 0
    alterparam stop = 1
  end
  reset
  tran 10n 40u
  meas tran out_end find v(out) at=40u
  meas tran in_end find v(in) at=40u
  let error_mv = (out_end - in_end) * 1000
  echo "case $case (1: offset -5 mV from VSS, 2: +5 mV from VDD, 3: no offset from VSS)"
  echo "rail_error_mv = $&error_mv"
end
.endc
.end
