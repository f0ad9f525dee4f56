ac bench of the ADC input filter
* ---------------------------------------------------------------------------
* ac.sp    cutoff of both ranges at three input levels
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* bench settings, fast = 1 for the 10 MHz range
.param fast   = 1
.param level  = 1
.param vin_dc = {level == 0 ? 0.3 : (level == 1 ? vdd/2 : vdd - 0.3)}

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

foreach sel 1 0
  alterparam fast = $sel
  foreach lev 0 1 2
    alterparam level = $lev
    reset

* sweep from a hundredth of the nominal cutoff
    if $sel eq 1
      ac dec 200 100k 100meg
      set figure = fc10_mhz
    else
      ac dec 200 10k 10meg
      set figure = fc1_mhz
    end

* first point 3 dB below the reference
    let freq   = real(frequency)
    let gain   = db(v(out))
    let target = gain[0] - 3
    let count  = length(gain)
    let index  = vector(count)
    let first  = vecmin(index + count*(gain ge target))

* log-linear interpolation, 0 when no crossing
    let fc = 0
    if first > 0
      if first < count
        let g0 = gain[$&first - 1]
        let g1 = gain[$&first]
        let f0 = log10(freq[$&first - 1])
        let f1 = log10(freq[$&first])
        let fc = 10^(f0 + (f1 - f0)*(target - g0)/(g1 - g0)) / 1e6
      end
    end
    echo "$figure = $&fc"
    if $lev eq 1
      set mid_$sel = "$&fc"
    end
    destroy all
  end
end

* ratio at mid level
let ratio = 0
if $mid_1 > 0
  let ratio = $mid_0*10/$mid_1
end
echo "fc_ratio_mid = $&ratio"
.endc

.end
