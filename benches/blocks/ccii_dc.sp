ccii DC transfer, idle current, supply and Y capacitance
* ---------------------------------------------------------------------------
* ccii_dc.sp    Y to X gain, idle current, swing, supply, Y load
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot

.include corner.spice
.param level=1.65 ib=20u
.option method=gear reltol=1e-4

* Newton needs the node shunts at ss_cold, otherwise ngspice falls back to a
* transient operating point.
.option rshunt=1e12

vvdd  vdd  0    {vdd}
iib   vdd  ib   {ib}
vy    y    0    dc {level} ac 1
xdut  y x x z ib vdd 0 ccii
cl    x    0    6.5p

* Z held at the Y level
ez    zh   0    y 0 1
vz    z    zh   0
.nodeset v(x)={level} v(z)={level}

.control
set num_threads=1
let vsup = @vvdd[dc]
let top = vsup - 0.3
let mid = vsup / 2
set top = "$&top"
set mid = "$&mid"

foreach range 1 2
  let bias = 20u
  if $range = 2
    let bias = 5u
  end
  alterparam ib = $&bias
  reset

* chord slopes and idle current over the window
  dc vy 0.3 $top 0.1
  let vx = v(x)
  let vyv = v(y)
  let count = length(vx) - 1
  let slope = vector(count)
  let index = 0
  while index < count
    let slope[index] = (vx[index + 1] - vx[index]) / (vyv[index + 1] - vyv[index])
    let index = index + 1
  end
  let gain_min = vecmin(slope)
  let gain_max = vecmax(slope)
  let offset_mid = (vx[length(vx) / 2] - vyv[length(vx) / 2]) * 1e3
  echo "case range $range window 0.3 to $top"
  echo "gain_chord_min = $&gain_min"
  echo "gain_chord_max = $&gain_max"
  echo "systematic_offset_mv = $&offset_mid"

* idle current of the X pair from one operating point a level
  set imin = 1
  set imax = 0
  set lev = 0.3
  while $lev < $top + 0.05
    alterparam level = $lev
    reset
    op
    let idl = @n.xdut.xmno.nsg13_hv_nmos[ids]
    if idl < $imin
      set imin = "$&idl"
    end
    if idl > $imax
      set imax = "$&idl"
    end
    let next = $lev + 0.1
    set lev = "$&next"
  end
  let idle_ua = ($imin + $imax) / 2 * 1e6
  let idle_spread = 100 * ($imax - $imin) / (($imin + $imax) / 2)
  echo "idle_ua = $&idle_ua"
  echo "idle_spread_pct = $&idle_spread"

* swing: follower error 0.2 V from each rail
  set high = "$&vsup"
  alterparam level = 0.2
  reset
  op
  let errlow = (v(x) - v(y)) * 1e3
  set errlow = "$&errlow"
  alterparam level = $high - 0.2
  reset
  op
  let errhigh = (v(x) - v(y)) * 1e3
  echo "case range $range swing at 0.2 V from the rails"
  echo "x_error_low_mv = $errlow"
  echo "x_error_high_mv = $&errhigh"

* supply at VDD/2 and at the top of the window, IB included
  alterparam level = $mid
  reset
  op
  let idd = -i(vvdd) * 1e3
  echo "case range $range supply at $mid and $top"
  echo "idd_ma = $&idd"
  alterparam level = $top
  reset
  op
  let idd = -i(vvdd) * 1e3
  echo "idd_top_ma = $&idd"

* Y pin capacitance at 1 MHz over the window
  set cys = ( )
  foreach lev 0.3 $mid $top
    alterparam level = $lev
    reset
    ac lin 1 1meg 1meg
    let cyv = -imag(i(vy)) / (2 * pi * 1e6) * 1e15
    set cys = ( $cys "$&cyv" )
  end
  let cyall = vector(3)
  let index = 0
  foreach value $cys
    let cyall[index] = $value
    let index = index + 1
  end
  let cy_low = cyall[0]
  let cy_mid = cyall[1]
  let cy_high = cyall[2]
  let cy_change = vecmax(cyall) - vecmin(cyall)
  echo "case range $range y capacitance"
  echo "cy_low_ff = $&cy_low"
  echo "cy_mid_ff = $&cy_mid"
  echo "cy_high_ff = $&cy_high"
  echo "cy_change_ff = $&cy_change"
  alterparam level = $mid
end
.endc
.end
