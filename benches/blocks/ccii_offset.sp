ccii input offset over mismatch seeds
* ---------------------------------------------------------------------------
* ccii_offset.sp    Y to X offset, 30 mismatch seeds
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot
* mismatch

.include corner.spice
.param level=1.65 ib=20u
.option method=gear reltol=1e-4

* Newton needs the node shunts at ss_cold, otherwise ngspice falls back to a
* transient operating point.
.option rshunt=1e12

vvdd  vdd  0    {vdd}
iib   vdd  ib   {ib}
vy    y    0    {level}
xdut  y x x z ib vdd 0 ccii
cl    x    0    6.5p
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

* seeds 1 to 30 at each level, the draw printed for the first two seeds
foreach bias 20u 5u
  alterparam ib = $bias
  foreach lev 0.3 $mid $top
    alterparam level = $lev
    set sum = 0
    set sumsq = 0
    set seed = 1
    while $seed < 31
      setseed $seed
      reset
      op
      let os = (v(x) - v(y)) * 1e3
      let total = $sum + os
      let totalsq = $sumsq + os * os
      set sum = "$&total"
      set sumsq = "$&totalsq"
      if $seed = 1
        set first = "$&os"
      end
      if $seed = 2
        set second = "$&os"
      end
      let next = $seed + 1
      set seed = "$&next"
    end
    let mean = $sum / 30
    let sigma = sqrt(($sumsq - 30 * mean * mean) / 29)
    echo "case ib $bias level $lev seeds 1 to 30"
    echo "offset_seed1_mv = $first"
    echo "offset_seed2_mv = $second"
    echo "offset_mean_mv = $&mean"
    echo "offset_sigma_mv = $&sigma"
  end
end
.endc
.end
