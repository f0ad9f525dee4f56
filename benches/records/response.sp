frequency and step response of the ADC input filter for the datasheet
* ---------------------------------------------------------------------------
* response.sp    datasheet curves of both ranges
* ---------------------------------------------------------------------------
* corners: tt ss_cold ss_hot ff_cold ff_hot
* extracted
.include corner.spice

.param fast  = 1
.param low   = {vdd/2 - 0.5}
.param high  = {vdd/2 + 0.5}

* supplies and reference
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* range select
vrange rsel  0     {fast*vddl}
rrange rsel  range 1k

* 1 V step at 1 us with a 2 ns edge
vin    src   0     dc {low} ac 1 pwl(0 {low} 1u {low} 1.002u {high})
rin    src   in    50

* device under test
xdut   in out range iref vdd vddl 0 aafilter
cload  out   0     5p

.nodeset v(xdut.x1)={low}
.nodeset v(xdut.n1)={low}
.nodeset v(xdut.xcore.n2)={low}
.nodeset v(xdut.x2)={low}
.nodeset v(out)={low}

.option method=gear reltol=1e-4 rshunt=1e11 gminfactor=2

.control
set num_threads=1
set wr_singlescale
save v(out)
foreach sel 1 0
  alterparam fast = $sel
  reset
  if $sel eq 1
    ac dec 40 100k 100meg
    set name = ten
  else
    ac dec 40 10k 10meg
    set name = one
  end
  let gain = db(v(out))
  wrdata response_{$name}.dat gain
  let peak = vecmax(gain) - gain[0]
  echo "peaking_{$name}_db = $&peak"
  destroy all
  if $sel eq 1
    tran 1n 3u 0 2n
  else
    tran 5n 10u 0 20n
  end
  let swing = v(out)
  wrdata step_{$name}.dat swing
  let over = (vecmax(v(out)) - v(out)[length(time) - 1])*1e3
  echo "overshoot_{$name}_mv = $&over"
  destroy all
end
.endc

.end
