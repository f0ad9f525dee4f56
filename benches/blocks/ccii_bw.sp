ccii closed-loop Y to X bandwidth
* ---------------------------------------------------------------------------
* ccii_bw.sp    Y to X bandwidth and peaking into C1'
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot

.include corner.spice
.param level=1.65 ib=20u cload=6.5p
.option method=gear reltol=1e-4

* Newton needs the node shunts at ss_cold, otherwise ngspice falls back to a
* transient operating point.
.option rshunt=1e12

vvdd  vdd  0    {vdd}
iib   vdd  ib   {ib}
vy    y    0    dc {level} ac 1
xdut  y x x z ib vdd 0 ccii
cl    x    0    {cload}
vz    z    0    {level}
.nodeset v(x)={level} v(z)={level}

.control
set num_threads=1
let vsup = @vvdd[dc]
let top = vsup - 0.3
let mid = vsup / 2
set top = "$&top"
set mid = "$&mid"

* range 1 is 10 MHz into 6.5 pF, range 2 is 1 MHz into 12.5 pF
foreach range 1 2
  let bias = 20u
  let cval = 6.5p
  if $range = 2
    let bias = 5u
    let cval = 12.5p
  end
  alterparam ib = $&bias
  alterparam cload = $&cval
  set fmin = 1e12
  set fmax = 0
  foreach lev 0.3 $mid $top
    alterparam level = $lev
    reset
    ac dec 50 10k 2g
    let gdb = db(v(x))
    let g0 = gdb[0]
    let edge = g0 - 3
    meas ac f3 when gdb = edge fall=1
    meas ac gpeak max gdb
    let peak = gpeak - g0
    let f3mhz = f3 / 1e6
    if f3mhz < $fmin
      set fmin = "$&f3mhz"
    end
    if f3mhz > $fmax
      set fmax = "$&f3mhz"
    end
    echo "case range $range level $lev"
    echo "bandwidth_mhz = $&f3mhz"
    echo "peaking_db = $&peak"
  end
  let change = 100 * ($fmax - $fmin) / $fmin
  echo "case range $range over the levels"
  echo "bandwidth_change_pct = $&change"
end
.endc
.end
