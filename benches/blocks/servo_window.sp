servo hold window thresholds
* ---------------------------------------------------------------------------
* servo_window.sp    window comparator thresholds on INP
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot
.include corner.spice

.param rin=2.45k c1=6p ib=5u ierr={0.6*ib}

* supply and bias
VDD   vdd  0    {vdd}
IB    vdd  ib   {ib}

* filter stand-in
VIN   x    0    {vdd/2}
RIN   x    n1   {rin}
C1    n1   0    {c1}
IERR  0    n1   {ierr}

XS    x    n1   n1 ib vdd 0 servo

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let top = supply - 0.5

* Measures carry a dot so that block.sh does not list them as figures.
foreach r 10 1
  if $r = 1
    alter IB dc = 1.25u
    alter IERR dc = 0.75u
    alter RIN = 12.25k
    alter C1 = 12p
  end
  dc VIN 0 0.5 1m
  meas dc low.m when v(xs.run)=$&half cross=last
  let low = low.m * 1e3
  set low_text = "$&low"
  dc VIN $&top $&supply 1m
  meas dc high.m when v(xs.run)=$&half cross=last
  let high = (supply - high.m) * 1e3
  echo "case range $r"
  echo "window{$r}_low_mv = $low_text"
  echo "window{$r}_high_from_vdd_mv = $&high"
end
.endc
.end
