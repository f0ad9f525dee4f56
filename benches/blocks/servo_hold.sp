servo hold at the rails and recovery
* ---------------------------------------------------------------------------
* servo_hold.sp    input held at a rail for 20 us, then released
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot
.include corner.spice

.param range=1 side=0
.param rin={range ? 2.45k : 12.25k} c1={range ? 6p : 12p} ib={range ? 5u : 1.25u}
.param ierr={0.6*ib}
.param level={side ? vdd-0.3 : 0.3} rail={side ? vdd : 0}
.param tfall=50u thold=20u

* supply and bias
VDD   vdd  0    {vdd}
IB    vdd  ib   {ib}

* filter stand-in
VIN   x    0    pwl(0 {level} {tfall} {level} {tfall+1u} {rail} {tfall+1u+thold} {rail} {tfall+2u+thold} {level})
RIN   x    n1   {rin}
C1    n1   0    {c1}

* Outside the window CCII2's Z output leaves saturation. The stand-in
* models it as a further error current of IB.
BERR  0    n1   i={ierr}+{ib}*0.5*(2+tanh((0.2-v(x))/0.01)+tanh((v(x)-{vdd}+0.2)/0.01))

XS    x    n1   n1 ib vdd 0 servo

.control
set num_threads=1
option method=gear reltol=1e-4
foreach r 1 0
  if $r = 1
    set tag = 10
    let limit = 0.4
  else
    set tag = 1
    let limit = 0.08
  end
  alterparam range = $r
  foreach s 0 1
    if $s = 0
      set edge = low
    else
      set edge = high
    end
    alterparam side = $s
    reset
    op
    let settled = (v(x) - v(n1)) * 1e3
    set settled_text = "$&settled"
    if $r = 1
      tran 1u 1.5m 0 2u
    else
      tran 2u 4m 0 4u
    end
    let release = 72u
    let error = abs((v(x) - v(n1)) * 1e3 - $settled_text)
    let outside = (error gt limit) * (time gt release)
    let last = vecmax(outside * time)
    let recovery = (last gt 0) * (last - release) * 1e6
    let peak = vecmax((time gt release) * error)
    echo "case range $tag rail $edge"
    echo "recover{$tag}_{$edge}_us = $&recovery"
    echo "recover{$tag}_{$edge}_peak_mv = $&peak"
  end
end
.endc
.end
