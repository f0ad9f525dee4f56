ccii Z copy of the C1' current
* ---------------------------------------------------------------------------
* ccii_zcopy.sp    Iz/(jw Vx) less C1' at 10 MHz, typical
* ---------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 level=1.65 ib=20u yac=1 zac=0

.include ../../../build/netlist/ccii.spice

vvdd  vdd 0 {vdd}
iib   vdd ib {ib}
vy    y   0 dc {level} ac {yac}
xdut  y x x z ib vdd 0 ccii
vz    z   0 dc {level} ac {zac}

* C1' as counted in the top level: three 2 pF units and the two balance networks
cx    x   0 6p
ecopy xc  0 x 0 1
vmeas xc  xm 0
xra   xm  ba 0 rppd w=1u l=19u m=1 b=0
xrb   xm  bb 0 rppd w=1u l=19u m=1 b=0
xca   ba  0 cap_cmim w=26u l=26u m=1
xcb   bb  0 cap_cmim w=26u l=26u m=1

.control
set num_threads=1
foreach level 0.3 1.65 3.0
  alterparam level = $level
  alterparam yac = 0
  alterparam zac = 1
  reset
  ac lin 1 10meg 10meg
  let zself = -i(vz) / j(2 * pi * 10e6)
  let zselfff = real(zself) * 1e15
  set zff = "$&zselfff"

  alterparam yac = 1
  alterparam zac = 0
  reset
  ac lin 1 10meg 10meg
  let w = 2 * pi * 10e6
  let excess = (i(vz) - i(vmeas) - j(w) * 6e-12 * v(x)) / (j(w) * v(x))
  let cff = real(excess) * 1e15
  let gus = -imag(excess) * w * 1e6
  let cnet = cff - $zff
  echo "case level $level"
  echo "z_excess_cap_ff = $&cff"
  echo "z_excess_cond_us = $&gus"
  echo "z_self_cap_ff = $zff"
  echo "z_excess_less_z_self_ff = $&cnet"
end
.endc
.end
