servo recovery at power-up and after range changes, worst offset sample
* ---------------------------------------------------------------------------
* recovery.sp    servo settling that sizes the READY count
* ---------------------------------------------------------------------------
* corners: ff_hot ss_cold
* mismatch
* seed: 20
* extracted
.include corner.spice

* Each case runs 40 ms and prints 1e6 us where OUT never stays within 1 mV.
* case 1: power-up in the 1 MHz range with the integrator uncharged, so vc
*         starts on vref (VDD/2), which its capacitors hold during the ramp
* case 2: change from the settled 10 MHz range to the 1 MHz range
* case 3: change from the settled 1 MHz range to the 10 MHz range
* settle = 1 gives the sources their final values, for the settled output
.param case   = 1
.param settle = 1
.param start  = {case == 2 ? 1 : 0}
.param final  = {case == 3 ? 1 : 0}
.param vcstart = {vdd/2}
.param sel    = {settle == 1 ? final : start}
.param level  = {vdd - 0.3}

* supplies and reference
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* range select, switched at 10 us
vrange rsel  0     dc {sel*vddl} pwl(0 {sel*vddl} 10u {sel*vddl} 10.0005u {final*vddl})
rrange rsel  range 1k

* input
vin    src   0     {level}
rin    src   in    50

* device under test
xdut   in out range iref vdd vddl 0 aafilter
cload  out   0     5p

.nodeset v(xdut.x1)={vdd/2}
.nodeset v(xdut.n1)={vdd/2}
.nodeset v(xdut.xcore.n2)={vdd/2}
.nodeset v(xdut.x2)={vdd/2}
.nodeset v(out)={vdd/2}

* servo integrator at the start of each transient
.ic v(xdut.xcore.xservo.vc)={vcstart}

.option method=gear reltol=1e-4 rshunt=1e11 gminfactor=2

.control
set num_threads=1
save v(in) v(out) v(range) v(xdut.xcore.xservo.vc)

foreach number 1 2 3
  alterparam case = $number
  alterparam settle = 1
  reset

* Settled output in the final range, reached by a DC sweep from mid-supply
* as in the offset bench; tran keeps the PWL sources' DC values here
  let supply = @vvdd[dc]
  let middle = supply/2
  let target = supply - 0.3
  let stride = (target - middle)/25
  dc vin $&middle $&target $&stride
  let last = length(v(out)) - 1
  let settled = v(out)[last]
  set settled = "$&settled"
  destroy all

* Start state: uncharged integrator in case 1; otherwise the settled
* integrator of the start range, from the same sweep
  alterparam settle = 0
  reset
  let supply = @vvdd[dc]
  let middle = supply/2
  let target = supply - 0.3
  let stride = (target - middle)/25
  if $number eq 1
    let begin = supply/2
    set begin = "$&begin"
  else
    dc vin $&middle $&target $&stride
    let begin = v(xdut.xcore.xservo.vc)[length(v(out)) - 1]
    set begin = "$&begin"
    destroy all
  end
  alterparam vcstart = $begin
  reset
  tran 50n 40m 0 2u
  let count = length(time)
  let index = vector(count)
  let error = abs(v(out) - $settled)
  let outside = vecmax((error gt 1e-3)*index)
  let recover = 0
  if outside > 0
    let recover = time[$&outside + 1] - 10e-6
    if outside >= count - 1
      let recover = 1
    end
  end
  let recover = recover*1e6
  let late = error[count - 1]*1e3
  echo "case $number"
  echo "settled_v = $settled"
  echo "start_vc_v = $begin"
  echo "recover_us = $&recover"
  echo "late_error_mv = $&late"
  destroy all
end
.endc

.end
