model block run of the ccii follower's DC transfer
* ---------------------------------------------------------------------------
* ccii_follower.sp    X against Y of a follower, both ranges
* ---------------------------------------------------------------------------

.include corner.spice

* fast = 1 for the 10 MHz range; ib_r10 and ib_r1 come through corner.spice
.param fast = 1

vvdd   vdd   0     {vdd}
iib    vdd   ibp   {fast == 1 ? ib_r10 : ib_r1}

* conveyor wired as CCII1 and CCII3: XS and Z on X, no DC load
vy     y     0     {vdd/2}
xdut   y     x     x    x    ibp  vdd 0 ccii

.nodeset v(x)={vdd/2}

* The harmonics sought lie near a microvolt, so the DC solution is held far
* tighter than in the filter benches.
.option method=gear reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let vsup = @vvdd[dc]
let top = vsup - 0.2
set top = "$&top"

foreach sel 1 0
  alterparam fast = $sel
  reset
  dc vy 0.2 $top 0.002
  wrdata follower_r{$sel}.dat v(x)
  echo "case r$sel"
  let points = length(v(x))
  echo "points = $&points"
  destroy all
end
.endc

.end
