idd bench of the ADC input filter
* ---------------------------------------------------------------------------
* idd.sp    mean supply current of both ranges
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* bench settings, fast = 1 for the 10 MHz range
.param fast = 1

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
vin    src   0     {vdd/2}
rin    src   in    50

* device under test
xdut   in out range iref vdd vddl 0 aafilter
cload  out   0     5p

* node sets at the input level help Newton iteration in the 1 MHz range
.nodeset v(xdut.x1)={vdd/2}
.nodeset v(xdut.n1)={vdd/2}
.nodeset v(xdut.xcore.n2)={vdd/2}
.nodeset v(xdut.x2)={vdd/2}
.nodeset v(out)={vdd/2}

.option method=gear reltol=1e-4

.control
set num_threads=1
save vvdd#branch vvddl#branch

foreach sel 1 0
  alterparam fast = $sel
  reset

* settle 2 us, then average over 2 us
  tran 1n 4u 2u
  let supply = -(vvdd#branch + vvddl#branch)
  let charge = integ(supply)
  let count  = length(time)
  let span   = time[$&count - 1] - time[0]
  let idd    = charge[$&count - 1]/span*1e3
  if $sel eq 1
    echo "idd10_ma = $&idd"
  else
    echo "idd1_ma = $&idd"
  end
  destroy all
end
.endc

.end
