ccii Z output resistance at the window edges
* ---------------------------------------------------------------------------
* ccii_zout.sp    Z output resistance near both rails
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot

.include corner.spice
.param level=0.3 zlevel=0.3 ib=20u
.option method=gear reltol=1e-4

* Newton needs the node shunts at ss_cold, otherwise ngspice falls back to a
* transient operating point.
.option rshunt=1e12

vvdd  vdd  0    {vdd}
iib   vdd  ib   {ib}
vy    y    0    {level}
xdut  y x x z ib vdd 0 ccii
cl    x    0    6.5p
vz    z    0    {zlevel}
.nodeset v(x)={level} v(z)={level}

.control
set num_threads=1
let vsup = @vvdd[dc]
let levels = vector(4)
let levels[0] = 0.2
let levels[1] = 0.3
let levels[2] = vsup - 0.3
let levels[3] = vsup - 0.2

* Z is swept 10 mV about Y, which holds X at the same level
foreach range 1 2
  let bias = 20u
  if $range = 2
    let bias = 5u
  end
  alterparam ib = $&bias
  let index = 0
  while index < 4
    let lev = levels[index]
    alterparam level = $&lev
    alterparam zlevel = $&lev
    reset
    let low = lev - 0.01
    let high = lev + 0.01
    dc vz $&low $&high 0.01
    let iz = i(vz)
    let rz = 0.02 / abs(iz[0] - iz[2])
    let rzmeg = rz / 1e6
    let ierr = iz[1] * 1e9
    echo "case range $range level $&lev"
    echo "z_rout_mohm = $&rzmeg"
    echo "z_idle_error_na = $&ierr"
    let index = index + 1
  end
end
.endc
.end
