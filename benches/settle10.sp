settle10 bench of the ADC input filter
* ---------------------------------------------------------------------------
* settle10.sp    1 V step settling to 1 mV, 10 MHz range
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* range and timing, each step watched for 30 us
.param fast   = 1
.param window = 30e-6
.param edge   = 2e-9
.param grid   = 1e-9
.param burst  = 1e-6

.control
set figure = t10_ns
set tstep  = 1n
set tstop  = 152u
set tmax   = 50n
set window = 30e-6
set t1     = 1e-6
.endc

.include $ROOT/benches/settle.inc

.end
