thd bench of the ADC input filter
* ---------------------------------------------------------------------------
* thd.sp    2.4 Vpp 100 kHz record for THD, 10 MHz range
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* supplies and reference
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
* PWL because the supply ramp of the fallback operating point zeroes a DC-only source
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* range select
vrange rsel  0     {vddl}
rrange rsel  range 1k

* input, rising from VDD/2 at t = 0
vin    src   0     dc {vdd/2} sin({vdd/2} 1.2 100k 0 0 0)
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
save v(out)

* two periods to settle, four recorded on a 5 ns grid
tran 5n 60u 20u 5n
linearize v(out)

* The record goes to thd.dat in the run folder. The post step,
* python3 tools/thd.py, reads $SIGNOFF_DIR/thd.dat when given no path and
* prints thd10_db from harmonics 2 to 11.
wrdata thd.dat v(out)
.endc

.end
