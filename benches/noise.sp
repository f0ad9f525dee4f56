noise bench of the ADC input filter
* ---------------------------------------------------------------------------
* noise.sp    integrated output noise, 10 MHz range
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* bench settings
.param level  = 1
.param vin_dc = {level == 0 ? 0.3 : (level == 1 ? vdd/2 : vdd - 0.3)}

* supplies and reference
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
* PWL because the supply ramp of the fallback operating point zeroes a DC-only source
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* range select
vrange rsel  0     {vddl}
rrange rsel  range 1k

* input
vin    src   0     dc {vin_dc} ac 1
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
save v(out)

foreach lev 0 1 2
  alterparam level = $lev
  reset
  noise v(out) vin dec 25 1k 100meg

* The totals plot is current after noise. Its onoise_total is in V rms (it
* matched kT/C on a lone RC) as long as sqrnoise is not set.
  let vn = onoise_total*1e6
  echo "vn10_uv = $&vn"
  destroy all
end
.endc

.end
