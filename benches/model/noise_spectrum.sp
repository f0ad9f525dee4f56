model record of the filter's output noise spectrum
* ---------------------------------------------------------------------------
* noise_spectrum.sp    .noise of the whole filter at VDD/2, 10 MHz range
* ---------------------------------------------------------------------------

.include corner.spice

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
vin    src   0     dc {vdd/2} ac 1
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
set wr_vecnames
set wr_singlescale
noise v(out) vin dec 25 1k 100meg

* the totals plot is current after noise, the spectrum is noise1
let vn = onoise_total*1e6
echo "case mid"
echo "vn10_uv = $&vn"
setplot noise1
wrdata noise.dat onoise_spectrum
.endc

.end
