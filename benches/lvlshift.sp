lvlshift bench of the ADC input filter
* ---------------------------------------------------------------------------
* lvlshift.sp    level shifter full swing after a RANGE edge
* ---------------------------------------------------------------------------

* RANGE through 1 kOhm with 0.5 ns edges, both outputs loaded by the banks
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
vrange rsel  0     pulse(0 {vddl} 20n 0.5n 0.5n 100n 200n)
rrange rsel  range 1k
xdut   range high low vddl vdd 0 lvlshift
chigh  high  0     1.5p
clow   low   0     1.5p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(range) v(high) v(low) v(vdd) v(vddl)
tran 0.05n 300n
let v90 = 0.9*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let vin = 0.5*v(vddl)[0]

* RANGE rising at 20 ns
meas tran in_rise  when v(range)=vin rise=1
meas tran high_90  when v(high)=v90 rise=1
meas tran low_10   when v(low)=v10 fall=1

* RANGE falling at 120.5 ns
meas tran in_fall  when v(range)=vin fall=1
meas tran high_10  when v(high)=v10 fall=1
meas tran low_90   when v(low)=v90 rise=1

* both outputs at full swing, from the input's midpoint
let rising  = (max(high_90, low_10) - in_rise)*1e9
let falling = (max(high_10, low_90) - in_fall)*1e9
echo "full_swing_ns = $&rising"
echo "full_swing_ns = $&falling"
.endc

.end
