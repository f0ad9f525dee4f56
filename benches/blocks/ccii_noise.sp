ccii input noise
* ---------------------------------------------------------------------------
* ccii_noise.sp    Y-referred noise density at 1 MHz
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot

.include corner.spice
.param level=1.65 ib=20u

* Newton needs the node shunts at ss_cold, otherwise ngspice falls back to a
* transient operating point.
.option rshunt=1e12

vvdd  vdd  0    {vdd}
iib   vdd  ib   {ib}
vy    y    0    dc {level} ac 1
xdut  y x x z ib vdd 0 ccii
cl    x    0    6.5p
ez    zh   0    y 0 1
vz    z    zh   0
.nodeset v(x)={level} v(z)={level}

.control
set num_threads=1
let vsup = @vvdd[dc]
let mid = vsup / 2
set mid = "$&mid"
alterparam level = $mid

* 10 MHz range
alterparam ib = 20u
reset
noise v(x) vy lin 1 1meg 1meg
let vn = noise1.inoise_spectrum * 1e9
echo "case ib 20u level $mid"
echo "noise_1mhz_nv = $&vn"

* 1 MHz range, read as noise1 again because destroy restarts the plot names
destroy all
alterparam ib = 5u
reset
noise v(x) vy lin 1 1meg 1meg
let vn = noise1.inoise_spectrum * 1e9
echo "case ib 5u level $mid"
echo "noise_1mhz_nv = $&vn"
.endc
.end
