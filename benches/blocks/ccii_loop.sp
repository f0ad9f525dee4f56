ccii loop gain opened at XS
* ---------------------------------------------------------------------------
* ccii_loop.sp    phase and gain margin of the X loop
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot

.include corner.spice
.param level=1.65 ib=20u cload=6.5p rser=1m cnode=1f rzsrc=1m rztie=1g
.option method=gear reltol=1e-4

* Newton needs the node shunts at ss_cold, otherwise ngspice falls back to a
* transient operating point.
.option rshunt=1e12

vvdd  vdd  0    {vdd}
iib   vdd  ib   {ib}
vy    y    0    {level}
xdut  y x xs z ib vdd 0 ccii

* loop break at XS
lbrk  x    xs   1g
cbrk  xs   inj  1
vinj  inj  0    dc 0 ac 1

* loads
cl    x    0    {cload}
rl    x    node {rser}
cn    node 0    {cnode}

* Z held at the level, or tied to X
rzs   z    zsrc {rzsrc}
vz    zsrc 0    {level}
rzt   z    x    {rztie}
.nodeset v(x)={level} v(xs)={level} v(z)={level}

.control
set num_threads=1
let vsup = @vvdd[dc]
let top = vsup - 0.3
let mid = vsup / 2
set top = "$&top"
set mid = "$&mid"

* range 1 is 10 MHz, range 2 is 1 MHz
* load 1 is C1' with Z held (CCII2), load 2 the SAR load and load 3 Rin into
* its node (CCII3 and CCII1), both with Z tied to X as in the filter
foreach range 1 2
  set bias = 20u
  set cc = 6.5p
  set rin = 2.45k
  set cin = 6p
  if $range = 2
    set bias = 5u
    set cc = 12.5p
    set rin = 12.25k
    set cin = 12p
  end
  alterparam ib = $bias
  foreach load 1 2 3
    set cval = $cc
    set rval = 1t
    set nval = 1f
    set zs = 1m
    set zt = 1g
    if $load = 2
      set cval = 5p
      set zs = 1g
      set zt = 1
    end
    if $load = 3
      set cval = 1f
      set rval = $rin
      set nval = $cin
      set zs = 1g
      set zt = 1
    end
    alterparam cload = $cval
    alterparam rser = $rval
    alterparam cnode = $nval
    alterparam rzsrc = $zs
    alterparam rztie = $zt
    foreach lev 0.3 $mid $top
      alterparam level = $lev
      reset
      ac dec 50 10k 3g
      let loop = -v(x) / v(xs)
      let ldb = db(loop)
      let lph = cph(loop) * 180 / pi
      meas ac fu when ldb = 0 fall=1
      meas ac phu find lph at=fu
      meas ac f180 when lph = -180 fall=1
      meas ac g180 find ldb at=f180
      let pm = 180 + phu
      let gmargin = -g180
      let fumhz = fu / 1e6
      echo "case range $range load $load level $lev"
      echo "unity_mhz = $&fumhz"
      echo "phase_margin_deg = $&pm"
      echo "gain_margin_db = $&gmargin"
    end
  end
end
.endc
.end
