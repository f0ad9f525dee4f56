ccii Z current gain and copy of the C1' current
* ---------------------------------------------------------------------------
* ccii_zcopy.sp    Z current gain and injected capacitance at 10 MHz
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot

.include corner.spice
.param level=1.65 ib=20u cunit=2p rload=1t yac=1 zac=0
.option method=gear reltol=1e-4

* Newton needs the node shunts at ss_cold, otherwise ngspice falls back to a
* transient operating point.
.option rshunt=1e12

vvdd  vdd  0    {vdd}
iib   vdd  ib   {ib}
vy    y    0    dc {level} ac {yac}
xdut  y x x z ib vdd 0 ccii
vz    z    0    dc {level} ac {zac}
.nodeset v(x)={level} v(z)={level}

* C1' and a copy of the two Miller capacitors, as the top level counts them
cx    x    0    {3 * cunit}
rl    x    xl   {rload}
vl    xl   0    dc {level}
ecopy xc   0    x 0 1
vmeas xc   xm   0
xcma  xm   0    cap_cmim w=30u l=30u m=1
xcmb  xm   0    cap_cmim w=30u l=30u m=1

.control
set num_threads=1
let vsup = @vvdd[dc]
let top = vsup - 0.3
let mid = vsup / 2
set top = "$&top"
set mid = "$&mid"

* range 1 is 10 MHz (C1' = 6 pF), range 2 is 1 MHz (C1' = 12 pF)
foreach range 1 2
  let bias = 20u
  let unit = 2p
  if $range = 2
    let bias = 5u
    let unit = 4p
  end
  alterparam ib = $&bias
  alterparam cunit = $&unit
  set cmin = 1e9
  set cmax = -1e9
  foreach lev 0.3 $mid $top
    alterparam level = $lev

*   current gain into 10 kOhm at 10 kHz
    alterparam rload = 10k
    alterparam yac = 1
    alterparam zac = 0
    reset
    ac lin 1 10k 10k
    let gain = real(i(vz) / i(vl))
    set gain = "$&gain"

*   Z pin's own capacitance, counted on n1
    alterparam rload = 1t
    alterparam yac = 0
    alterparam zac = 1
    reset
    ac lin 1 10meg 10meg
    let zself = -imag(i(vz)) / (2 * pi * 10e6) * 1e15
    set zself = "$&zself"

*   Iz/(jw Vx) less C1' and the Miller copies
    alterparam yac = 1
    alterparam zac = 0
    reset
    ac lin 1 10meg 10meg
    let w = 2 * pi * 10e6
    let excess = (i(vz) - i(vmeas) - j(w) * 3 * $&unit * v(x)) / (j(w) * v(x))
    let cff = real(excess) * 1e15
    let gus = -imag(excess) * w * 1e6
    let miller = real(i(vmeas) / (j(w) * v(x))) * 1e15
    if cff < $cmin
      set cmin = "$&cff"
    end
    if cff > $cmax
      set cmax = "$&cff"
    end
    echo "case range $range level $lev"
    echo "z_current_gain = $gain"
    echo "miller_copy_ff = $&miller"
    echo "z_excess_cap_ff = $&cff"
    echo "z_excess_cond_us = $&gus"
    echo "z_self_cap_ff = $zself"
  end
  let spread = $cmax - $cmin
  echo "case range $range over the levels"
  echo "z_excess_spread_ff = $&spread"
end
.endc
.end
