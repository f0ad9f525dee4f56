function bench of the ADC input filter
* ---------------------------------------------------------------------------
* function.sp    rejection and range switching of the whole IP
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* sequence, in seconds
.param tone_a  = 0.1e-6
.param stop_a  = 0.7e-6
.param switch1 = 1e-6
.param tone_c  = 31e-6
.param stop_c  = 35e-6
.param drop    = 35.5e-6
.param switch2 = 40e-6
.param ramp    = 70e-6
.param top     = 80e-6
.param switch3 = 85e-6
.param edge    = 2e-9
.param flip    = 0.5e-9

* input and range held for the operating points after each switch
.param after  = 1
.param hold   = {after == 1 ? vdd/2 : (after == 2 ? 0.3 : vdd - 0.3)}
.param select = {after == 2 ? 1 : 0}

* supplies and reference
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
* PWL because the supply ramp of the fallback operating point zeroes a DC-only source
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* range select: 10 MHz, 1 MHz, 10 MHz, 1 MHz
vrange rsel  0     dc {select*vddl} pwl(
+ 0                  {vddl}
+ {switch1}          {vddl}
+ {switch1 + flip}   0
+ {switch2}          0
+ {switch2 + flip}   {vddl}
+ {switch3}          {vddl}
+ {switch3 + flip}   0 )
rrange rsel  range 1k

* input levels
vbase  base  0     dc {hold} pwl(
+ 0                  {vdd/2}
+ {drop}             {vdd/2}
+ {drop + edge}      0.3
+ {ramp}             0.3
+ {top}              {vdd - 0.3}
+ {switch3}          {vdd - 0.3} )

* Each tone is a sine from its start less the same sine from its stop, a
* whole number of periods later, so the sum is zero outside the burst.
vtonea1 ta    base  sin(0  0.25 100meg {tone_a})
vtonea2 tc    ta    sin(0 -0.25 100meg {stop_a})
vtonec1 td    tc    sin(0  0.25 10meg  {tone_c})
vtonec2 src   td    sin(0 -0.25 10meg  {stop_c})
rin     src   in    50

* Dummy pulse trains force steps of 0.1 ns and 1 ns during the bursts only,
* because the maximum step of tran applies to the whole run.
vgrida grida 0     pulse(0 1 {tone_a} 0.1n 0.1n 0.1n 0.4n 1500)
rgrida grida 0     1k
vgridc gridc 0     pulse(0 1 {tone_c} 1n 1n 1n 4n 1000)
rgridc gridc 0     1k

* device under test
xdut   in out range iref vdd vddl 0 aafilter
cload  out   0     5p

* node sets at the input level help Newton iteration in the 1 MHz range
.nodeset v(xdut.x1)={hold}
.nodeset v(xdut.n1)={hold}
.nodeset v(xdut.xcore.n2)={hold}
.nodeset v(xdut.x2)={hold}
.nodeset v(out)={hold}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(base) v(in) v(out)

* servo-settled output after each switch
foreach case 1 2 3
  alterparam after = $case
  reset
  op
  let offset = v(out) - v(base)
  set offset$case = "$&offset"
  destroy all
end
set offsets = ( $offset1 $offset2 $offset3 )

tran 10n 115u 0 20n
let count = length(time)
let index = vector(count)

* tone amplitudes over the last 30 and 20 periods of each burst
compose starts values 0.4e-6 33e-6
compose stops  values 0.7e-6 35e-6
compose tones  values 100e6  10e6
let burst = 0
foreach band 10 1
  let w0   = starts[$&burst]
  let w1   = stops[$&burst]
  let i0   = vecmin(index + count*(time lt w0))
  let i1   = vecmax(index*(time le w1))
  let span = time[$&i1] - time[$&i0]
  let turn = 2*pi*tones[$&burst]*time
  foreach node in out
    let wave  = v($node)
    let total = integ(wave)
    let mean  = (total[$&i1] - total[$&i0])/span
    let inphase    = integ((wave - mean)*cos(turn))
    let quadrature = integ((wave - mean)*sin(turn))
    let a     = 2*(inphase[$&i1] - inphase[$&i0])/span
    let b     = 2*(quadrature[$&i1] - quadrature[$&i0])/span
    let amplitude_$node = sqrt(a*a + b*b)
  end
  let reject = 0
  if amplitude_out > 0
    let reject = 20*log10(amplitude_in/amplitude_out)
  end
  echo "tone in the $band MHz range"
  echo "reject_db = $&reject"
  let burst = burst + 1
end

* Recovery after each range switch, to 1 mV of the servo-settled output. The
* servo re-settles over hundreds of microseconds, longer than the 30 us
* windows, so recover_us covers the filter and the range logic and only the
* start of the servo's re-settling. A window that ends outside the band
* prints its own length.
compose switches values 1e-6 40e-6 85e-6
let window = 30e-6
let number = 0
foreach offset $offsets
  let start  = switches[$&number]
  let stop   = start + window
  let inside = (time ge start)*(time le stop)
  let last   = vecmax(inside*index)
  let final  = v(base)[$&last] + ($offset)
  let error  = abs(v(out) - final)
  let outside = vecmax(inside*(error gt 1e-3)*index)
  let recover = 0
  if outside > 0
    let recover = window
    if outside < last
      let e0 = error[$&outside]
      let e1 = error[$&outside + 1]
      let ta = time[$&outside]
      let tb = time[$&outside + 1]
      let recover = ta + (tb - ta)*(e0 - 1e-3)/(e0 - e1) - start
    end
  end
  let recover = recover*1e6
  echo "recover_us = $&recover"
  let number = number + 1
end
.endc

.end
