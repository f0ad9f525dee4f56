servo output resistance, correction range, noise and sense load
* ---------------------------------------------------------------------------
* servo_output.sp    servo output and INN port figures
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot
.include corner.spice

.param range=1 level=1.65 vcorr=1.65 offset=0 cac=0 nac=0 inac=0
.param rin={range ? 2.45k : 12.25k} ib={range ? 5u : 1.25u}
.param ierr={0.6*ib}

* supply and bias
VDD   vdd  0    {vdd}
IB    vdd  ib   {ib}

* input held
VIN   x    0    dc {level} ac {inac}

* CORR held by a source, its current closes the sense at DC
VCORR c    0    dc {vcorr} ac {cac}
HSENSE sense 0  VCORR {rin}
BINN  nraw 0    v=v(x)+v(sense)+{rin*ierr+offset}
LB    nraw inn  1e6
CB    inn  nac  1
VNAC  nac  0    dc 0 ac {nac}
VMEAS inn  innp 0

XS    x    innp c ib vdd 0 servo
HNOISE inoise 0 VCORR 1

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let edges = vector(3)
let edges[0] = 0.3
let edges[1] = half
let edges[2] = supply - 0.3
set names = ( low mid high )

foreach r 1 0
  if $r = 1
    set tag = 10
  else
    set tag = 1
  end
  alterparam range = $r

  * output resistance at both edges
  foreach k 0 2
    let level = edges[$k]
    let i = $k + 1
    set edge = $names[$&i]
    alterparam level = $&level
    alterparam vcorr = $&level
    alterparam cac = 1
    reset
    ac dec 5 10 1meg
    let rout = -1 / real(i(vcorr)[0]) / 1e6
    let cout = -imag(i(vcorr)[25]) / (2 * pi * 1e6) * 1e15
    echo "case range $tag corr $edge"
    echo "rout{$tag}_{$edge}_mohm = $&rout"
    echo "cout{$tag}_{$edge}_ff = $&cout"
  end
  alterparam cac = 0

  * correction range with the sense forced 200 mV either way, beyond what
  * the clamp can null through Rin in either range
  alterparam level = $&half
  alterparam vcorr = $&half
  foreach k 1 -1
    alterparam offset = {-0.2 * $k}
    reset
    op
    let icorr = i(vcorr) * 1e6
    let excursion = v(xs.vc) - v(xs.vref)
    if $k = 1
      set sign = pos
    else
      set sign = neg
    end
    echo "case range $tag sense forced $sign"
    echo "clamp{$tag}_{$sign}_ua = $&icorr"
    echo "integrator{$tag}_{$sign}_v = $&excursion"
  end
  alterparam offset = 0

  * INN admittance over the window
  alterparam nac = 1
  foreach k 0 1 2
    let level = edges[$k]
    let i = $k + 1
    set edge = $names[$&i]
    alterparam level = $&level
    alterparam vcorr = $&level
    reset
    op
    let iinp = abs(i(vin)) * 1e12
    let iinn = abs(i(vmeas)) * 1e12
    set iinp_text = "$&iinp"
    set iinn_text = "$&iinn"
    ac dec 10 100k 100meg
    let y = i(vmeas) / v(innp)
    let conductance = vecmax(real(y)) * 1e6
    let magnitude = vecmax(mag(y)) * 1e6
    let cinn = imag(y[10]) / (2 * pi * real(frequency[10])) * 1e15
    echo "case range $tag inn $edge"
    echo "inn{$tag}_{$edge}_g_us = $&conductance"
    echo "inn{$tag}_{$edge}_ymag_us = $&magnitude"
    echo "inn{$tag}_{$edge}_c1meg_ff = $&cinn"
    echo "dc{$tag}_{$edge}_inp_pa = $iinp_text"
    echo "dc{$tag}_{$edge}_inn_pa = $iinn_text"
  end
  alterparam nac = 0
end

* output current noise, 10 MHz range, mid window
* The noise input source needs an ac value, which no other analysis uses.
alterparam inac = 1
alterparam range = 1
alterparam level = $&half
alterparam vcorr = $&half
reset
noise v(inoise) VIN dec 10 10k 10meg
setplot previous
let spectrum = onoise_spectrum * 1e12
let n10k = spectrum[0]
let n100k = spectrum[10]
let nmax = vecmax(spectrum)
echo "case range 10 noise"
echo "noise10_10k_pa = $&n10k"
echo "noise10_100k_pa = $&n100k"
echo "noise10_max_pa = $&nmax"
.endc
.end
