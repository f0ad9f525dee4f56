settle1 bench of the ADC input filter
* ---------------------------------------------------------------------------
* settle1.sp    1 V step settling to 1 mV, 1 MHz range
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* range and timing, each step watched for 100 us
.param fast   = 0
.param window = 100e-6
.param edge   = 2e-9
.param grid   = 5e-9
.param burst  = 6e-6

.control
set figure = t1_ns
set tstep  = 5n
set tstop  = 502u
set tmax   = 200n
set window = 100e-6
set t1     = 1e-6
.endc

.include $ROOT/benches/settle.inc

.end
