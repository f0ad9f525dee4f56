model record of the filter's distortion at one tone
* ---------------------------------------------------------------------------
* thd_point.sp    sine record of the whole filter for THD
* ---------------------------------------------------------------------------

.include corner.spice

* amp, freq and fast (1 for the 10 MHz range) come through corner.spice, and
* so do the record's time step, start and stop (tstep, tstart, tstop)
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
* PWL because the supply ramp of the fallback operating point zeroes a DC-only source
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* range select
vrange rsel  0     {fast*vddl}
rrange rsel  range 1k

* input, rising from VDD/2 at t = 0
vin    src   0     dc {vdd/2} sin({vdd/2} {amp} {freq} 0 0 0)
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

.control
set num_threads=1
save v(out)
tran $&tstep $&tstop $&tstart $&tstep
linearize v(out)
wrdata thd.dat v(out)
.endc

.end
