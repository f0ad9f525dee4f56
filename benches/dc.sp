dc bench of the ADC input filter
* ---------------------------------------------------------------------------
* dc.sp    DC gain chords across the input window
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

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(src) v(out) v(vdd)

foreach sel 1 0
  alterparam fast = $sel
  reset

* window top from the supply
  op
  let top = v(vdd) - 0.3
  set top = "$&top"
  destroy all

* sweep in 0.1 V steps up to the window top
  dc vin 0.3 $top 0.1
  let count = length(v(out))
  let final = count - 1
  let prior = count - 2
  set final = "$&final"
  set prior = "$&prior"
  let last  = v(src)[$final]
  let rise  = v(out)[1,$final] - v(out)[0,$prior]
  let run   = v(src)[1,$final] - v(src)[0,$prior]
  let chord = rise/run
  let low   = vecmin(chord)
  let high  = vecmax(chord)

* a sweep that stops short of the top fails visibly
  if abs(last - $top) > 1e-6
    let low  = 0
    let high = 0
  end
  if $sel eq 1
    echo "gain10 = $&low"
    echo "gain10 = $&high"
  else
    echo "gain1 = $&low"
    echo "gain1 = $&high"
  end
  destroy all
end
.endc

.end
