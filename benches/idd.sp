idd bench of the ADC input filter
* ---------------------------------------------------------------------------
* idd.sp    mean supply current at three input levels
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* bench settings, fast = 1 for the 10 MHz range
.param fast   = 1
.param vin_dc = {vdd/2}

* supplies and reference
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
* PWL because the supply ramp of the fallback operating point zeroes a DC-only source
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* range select
vrange rsel  0     {fast*vddl}
rrange rsel  range 1k

* input
vin    src   0     {vin_dc}
rin    src   in    50

* device under test
xdut   in out range iref vdd vddl 0 aafilter
cload  out   0     5p

* node sets at the input level help Newton iteration in the 1 MHz range
.nodeset v(xdut.x1)={vin_dc}
.nodeset v(xdut.n1)={vin_dc}
.nodeset v(xdut.xcore.n2)={vin_dc}
.nodeset v(xdut.x2)={vin_dc}
.nodeset v(out)={vin_dc}

.option method=gear reltol=1e-4

.control
set num_threads=1
save vvdd#branch vvddl#branch

* The worst level is the locked figure. The input pairs hand over near
* 2 V, so the upper edge of the window draws more than mid-supply.
let supply = @vvdd[dc]
let mid = supply/2
let top = supply - 0.3
set mid = "$&mid"
set top = "$&top"
set levels = ( 0.3 $mid $top )
set names  = ( low mid high )

foreach sel 1 0
  if $sel eq 1
    set prefix = idd10
  else
    set prefix = idd1
  end
  set worst = 0
  foreach number 1 2 3
    set name = $names[$number]
    alterparam fast = $sel
    alterparam vin_dc = $levels[$number]
    reset

* settle 2 us, then average over 2 us
    tran 1n 4u 2u
    let total  = -(vvdd#branch + vvddl#branch)
    let charge = integ(total)
    let count  = length(time)
    let span   = time[$&count - 1] - time[0]
    let idd    = charge[$&count - 1]/span*1e3
    echo "{$prefix}_{$name}_ma = $&idd"
    if idd > $worst
      set worst = "$&idd"
    end
    destroy all
  end
  echo "{$prefix}_ma = $worst"
end
.endc

.end
