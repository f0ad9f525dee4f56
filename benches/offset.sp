offset bench of the ADC input filter
* ---------------------------------------------------------------------------
* offset.sp    output offset at three input levels
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* bench settings, fast = 1 for the 10 MHz range
.param fast   = 1
.param level  = 1
.param vin_dc = {level == 0 ? 0.3 : (level == 1 ? vdd/2 : vdd - 0.3)}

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
save v(in) v(out)

foreach sel 1 0
  alterparam fast = $sel
  if $sel eq 1
    set prefix = os10
  else
    set prefix = os1
  end
  let level = 0
  foreach name low mid high
    alterparam level = $&level
    reset
    op
    let offset = (v(out) - v(in))*1e3
    echo "{$prefix}_{$name}_mv = $&offset"
    let level = level + 1
    destroy all
  end
end
.endc

.end
