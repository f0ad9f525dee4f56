servo disturbance by 1 V input steps
* ---------------------------------------------------------------------------
* servo_step.sp    servo error after 1 V steps, Sallen-Key stand-in
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot
.include corner.spice

.param range=1 vfrom=1.3 vto=0.3
.param rin={range ? 1.94k : 11.1k} r2={range ? 7.25k : 41.5k}
.param c1={range ? 6p : 12p} c2={range ? 2p : 4p} ib={range ? 5u : 1.25u}
.param ierr={0.6*ib}

* supply and bias
VDD   vdd  0    {vdd}
IB    vdd  ib   {ib}

* input step at 1 us, errors read 1 us and 10 us after it in the 10 MHz
* range and 3 us and 30 us after it in the 1 MHz range
VIN   src  0    dc {vfrom} pwl(0 {vfrom} 1u {vfrom} 1.002u {vto})

* Sallen-Key stand-in with ideal conveyors
EX1   x    0    src 0 1
RIN   x    n1   {rin}
C1    n1   0    {c1}
R2    n1   n2   {r2}
C2    n2   0    {c2}
EX2   x2   0    n2 0 1
VZ    x2   x2c  0
C1P   x2c  0    {c1}
FZ2   0    n1   VZ 1
IERR  0    n1   {ierr}

* INN current, the path by which a step disturbs n1
VSENSE n1  sinn 0

XS    x    sinn n1 ib vdd 0 servo

.option method=gear reltol=1e-4

.control
set num_threads=1
let supply = @vdd[dc]
let steps = vector(4)
let steps[0] = 1.3
let steps[1] = 0.3
let steps[2] = supply - 1.3
let steps[3] = supply - 0.3
set names = ( low high )
save v(src) v(n2) i(vsense)

foreach r 1 0
  if $r = 1
    set tag = 10
    set early = 2u
    set late = 11u
    set stop = 12u
  else
    set tag = 1
    set early = 4u
    set late = 31u
    set stop = 32u
  end
  alterparam range = $r
  foreach k 0 1
    let i = $k + 1
    set edge = $names[$&i]
    if $k = 0
      let from = steps[0]
      let to = steps[1]
    else
      let from = steps[2]
      let to = steps[3]
    end
    alterparam vfrom = $&from
    alterparam vto = $&to
    reset
    op
    let settled = v(n2) - v(src)
    set settled_text = "$&settled"
    tran 2n $stop 0 20n

    * Measures carry a dot so that block.sh does not list them as figures.
    let error = (v(n2) - v(src) - $settled_text) * 1e3
    let inn = i(vsense) * 1e9
    meas tran early.m find error at=$early
    meas tran late.m find error at=$late
    meas tran inn.m find inn at=$early
    echo "case range $tag step to $edge edge"
    echo "step{$tag}_{$edge}_early_mv = $&early.m"
    echo "step{$tag}_{$edge}_late_mv = $&late.m"
    echo "step{$tag}_{$edge}_inn_na = $&inn.m"
  end
end
.endc
.end
