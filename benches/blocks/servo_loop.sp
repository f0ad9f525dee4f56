servo loop gain, time constant and supply current
* ---------------------------------------------------------------------------
* servo_loop.sp    servo loop with the filter stand-in
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot
.include corner.spice

.param range=1 level=1.65
.param rin={range ? 2.45k : 12.25k} c1={range ? 6p : 12p} ib={range ? 5u : 1.25u}
.param ierr={0.6*ib}

* supply and bias
VDD   vdd  0    {vdd}
IB    vdd  ib   {ib}

* filter stand-in
VIN   x    0    {level}
RIN   x    n1   {rin}
C1    n1   0    {c1}
IERR  0    n1   {ierr}

* loop broken at the sense input, closed at DC
LB    n1   sinn 1e6
CB    sinn ac   1
VAC   ac   0    dc 0 ac 1

XS    x    sinn n1 ib vdd 0 servo

.control
set num_threads=1
let supply = @vdd[dc]
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = supply / 2
let levels[2] = supply - 0.3
set names = ( low mid high )

foreach r 1 0
  if $r = 1
    set tag = 10
  else
    set tag = 1
  end
  alterparam range = $r
  foreach k 0 1 2
    let level = levels[$k]
    alterparam level = $&level
    reset
    op
    let idd = -i(vdd) * 1e6
    let offset = (v(x) - v(n1)) * 1e3
    set idd_text = "$&idd"
    set offset_text = "$&offset"

    * Measures carry a dot so that block.sh does not list them as figures.
    ac dec 20 1 1e6
    let gain = -v(n1) / v(sinn)
    let gmag = mag(gain)
    let gph = 180 / pi * cph(gain)
    meas ac fc.m when gmag=1
    meas ac phase.m find gph at=fc.m
    let tau = 1e6 / (2 * pi * fc.m)
    let pm = 180 + phase.m
    let gdc = gmag[0]
    let i = $k + 1
    echo "case range $tag level $names[$&i]"
    echo "tau{$tag}_us = $&tau"
    echo "pm{$tag}_deg = $&pm"
    echo "loopdc{$tag} = $&gdc"
    echo "offset{$tag}_mv = $offset_text"
    echo "idd{$tag}_ua = $idd_text"
  end
end
.endc
.end
