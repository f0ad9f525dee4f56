servo input offset over 30 mismatch seeds
* ---------------------------------------------------------------------------
* servo_offset.sp    servo offset and its change over the window
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot
* mismatch
.include corner.spice

* supply and bias
VDD   vdd  0    {vdd}
IB    vdd  ib   5u

* filter stand-in, 10 MHz range
VIN   x    0    {vdd/2}
RIN   x    n1   2.45k
C1    n1   0    6p
IERR  0    n1   3u

XS    x    n1   n1 ib vdd 0 servo

* The seeds are set with setseed before each reset. An .option seed line
* would pin every reset to the same draw. Within one seed the range and
* level change by alter, so that all six points share one draw.
.control
set num_threads=1
let seeds = 30
let supply = @vdd[dc]
let low = 0.3
let mid = supply / 2
let high = supply - 0.3

* running sums, kept as strings because each op opens a new plot
set sum_low10 = 0
set square_low10 = 0
set sum_mid10 = 0
set square_mid10 = 0
set sum_high10 = 0
set square_high10 = 0
set sum_low1 = 0
set square_low1 = 0
set sum_mid1 = 0
set square_mid1 = 0
set sum_high1 = 0
set square_high1 = 0
set sum_dlow10 = 0
set square_dlow10 = 0
set sum_dhigh10 = 0
set square_dhigh10 = 0
set sum_dlow1 = 0
set square_dlow1 = 0
set sum_dhigh1 = 0
set square_dhigh1 = 0

* samples
let s = 1
while s <= seeds
  setseed $&s
  reset
  foreach r 10 1
    if $r = 1
      alter IB dc = 1.25u
      alter IERR dc = 0.75u
      alter RIN = 12.25k
      alter C1 = 12p
    end
    alter VIN dc = $&low
    op
    let value = (v(x) - v(n1)) * 1e3
    set low$r = "$&value"
    alter VIN dc = $&mid
    op
    let value = (v(x) - v(n1)) * 1e3
    set mid$r = "$&value"
    alter VIN dc = $&high
    op
    let value = (v(x) - v(n1)) * 1e3
    set high$r = "$&value"
  end
  let value = $low10
  let total = $sum_low10 + value
  set sum_low10 = "$&total"
  let total = $square_low10 + value^2
  set square_low10 = "$&total"
  let value = $mid10
  let total = $sum_mid10 + value
  set sum_mid10 = "$&total"
  let total = $square_mid10 + value^2
  set square_mid10 = "$&total"
  let value = $high10
  let total = $sum_high10 + value
  set sum_high10 = "$&total"
  let total = $square_high10 + value^2
  set square_high10 = "$&total"
  let value = $low10 - $mid10
  let total = $sum_dlow10 + value
  set sum_dlow10 = "$&total"
  let total = $square_dlow10 + value^2
  set square_dlow10 = "$&total"
  let value = $high10 - $mid10
  let total = $sum_dhigh10 + value
  set sum_dhigh10 = "$&total"
  let total = $square_dhigh10 + value^2
  set square_dhigh10 = "$&total"
  let value = $low1
  let total = $sum_low1 + value
  set sum_low1 = "$&total"
  let total = $square_low1 + value^2
  set square_low1 = "$&total"
  let value = $mid1
  let total = $sum_mid1 + value
  set sum_mid1 = "$&total"
  let total = $square_mid1 + value^2
  set square_mid1 = "$&total"
  let value = $high1
  let total = $sum_high1 + value
  set sum_high1 = "$&total"
  let total = $square_high1 + value^2
  set square_high1 = "$&total"
  let value = $low1 - $mid1
  let total = $sum_dlow1 + value
  set sum_dlow1 = "$&total"
  let total = $square_dlow1 + value^2
  set square_dlow1 = "$&total"
  let value = $high1 - $mid1
  let total = $sum_dhigh1 + value
  set sum_dhigh1 = "$&total"
  let total = $square_dhigh1 + value^2
  set square_dhigh1 = "$&total"
  echo "case seed $&s os10 $low10 $mid10 $high10 os1 $low1 $mid1 $high1"
  destroy all
  let s = s + 1
end

* statistics
let mu = $sum_low10 / seeds
let sigma = sqrt(($square_low10 - seeds * mu^2) / (seeds - 1))
echo "os10_low_mean_mv = $&mu"
echo "os10_low_sigma_mv = $&sigma"
let mu = $sum_mid10 / seeds
let sigma = sqrt(($square_mid10 - seeds * mu^2) / (seeds - 1))
echo "os10_mid_mean_mv = $&mu"
echo "os10_mid_sigma_mv = $&sigma"
let mu = $sum_high10 / seeds
let sigma = sqrt(($square_high10 - seeds * mu^2) / (seeds - 1))
echo "os10_high_mean_mv = $&mu"
echo "os10_high_sigma_mv = $&sigma"
let mu = $sum_low1 / seeds
let sigma = sqrt(($square_low1 - seeds * mu^2) / (seeds - 1))
echo "os1_low_mean_mv = $&mu"
echo "os1_low_sigma_mv = $&sigma"
let mu = $sum_mid1 / seeds
let sigma = sqrt(($square_mid1 - seeds * mu^2) / (seeds - 1))
echo "os1_mid_mean_mv = $&mu"
echo "os1_mid_sigma_mv = $&sigma"
let mu = $sum_high1 / seeds
let sigma = sqrt(($square_high1 - seeds * mu^2) / (seeds - 1))
echo "os1_high_mean_mv = $&mu"
echo "os1_high_sigma_mv = $&sigma"
let mu = $sum_dlow10 / seeds
let sigma = sqrt(($square_dlow10 - seeds * mu^2) / (seeds - 1))
echo "change10_low_mean_mv = $&mu"
echo "change10_low_sigma_mv = $&sigma"
let mu = $sum_dhigh10 / seeds
let sigma = sqrt(($square_dhigh10 - seeds * mu^2) / (seeds - 1))
echo "change10_high_mean_mv = $&mu"
echo "change10_high_sigma_mv = $&sigma"
let mu = $sum_dlow1 / seeds
let sigma = sqrt(($square_dlow1 - seeds * mu^2) / (seeds - 1))
echo "change1_low_mean_mv = $&mu"
echo "change1_low_sigma_mv = $&sigma"
let mu = $sum_dhigh1 / seeds
let sigma = sqrt(($square_dhigh1 - seeds * mu^2) / (seeds - 1))
echo "change1_high_mean_mv = $&mu"
echo "change1_high_sigma_mv = $&sigma"
.endc
.end
