* ---------------------------------------------------------------------------
* rbank_res.sp    rbank resistance and node capacitance in both ranges
* ---------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3

.include ../../../build/netlist/rbank_in.spice
.include ../../../build/netlist/rbank_r2.spice

* supplies and range
VDD   vdd  0   {vdd}
VH    rh   0   {vdd}
VHB   rhb  0   0

* rbank_in: A driven, B held 1 mV either side
VA1   a1   0   dc 1.65 ac 1
VB1   b1   0   dc 1.65
X1    a1   b1  rh rhb vdd 0 rbank_in

* rbank_r2: same
VA2   a2   0   dc 1.65 ac 1
VB2   b2   0   dc 1.65
X2    a2   b2  rh rhb vdd 0 rbank_r2

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"

foreach high 1 0
  if $high = 1
    set range = r10
    alter VH dc=$vsup
    alter VHB dc=0
  else
    set range = r1
    alter VH dc=0
    alter VHB dc=$vsup
  end

* resistance A to B across the window, the TG peak lies near 2 V
  set inmin = 1e12
  set inmax = 0
  set r2min = 1e12
  set r2max = 0
  foreach lvl 0.3 0.7 1.1 1.4 1.65 1.8 1.9 2.0 2.1 2.3 2.7
    let vb = $lvl - 1e-3
    alter VA1 dc=$lvl
    alter VA2 dc=$lvl
    alter VB1 dc=$&vb
    alter VB2 dc=$&vb
    op
    let ia1 = i(VA1)
    let ia2 = i(VA2)
    set ia1 = "$&ia1"
    set ia2 = "$&ia2"
    let vb = $lvl + 1e-3
    alter VB1 dc=$&vb
    alter VB2 dc=$&vb
    op
    let rin = 2e-3/(i(VA1) - $ia1)
    let rr2 = 2e-3/(i(VA2) - $ia2)
    set show = 0
    if $lvl = 0.3
      set tag = "0v3"
      set show = 1
    end
    if $lvl = 1.65
      set tag = "1v65"
      set show = 1
    end
    if $lvl = 2.7
      set tag = "2v7"
      set show = 1
    end
    if $show = 1
      echo "rin_{$range}_{$tag}_ohm = $&rin"
      echo "rr2_{$range}_{$tag}_ohm = $&rr2"
    end
    if rin < $inmin
      set inmin = "$&rin"
    end
    if rin > $inmax
      set inmax = "$&rin"
    end
    if rr2 < $r2min
      set r2min = "$&rr2"
    end
    if rr2 > $r2max
      set r2max = "$&rr2"
    end
  end
  let vin = ($inmax - $inmin)/$inmin*100
  let vr2 = ($r2max - $r2min)/$r2min*100
  let din = $inmax - $inmin
  let dr2 = $r2max - $r2min
  echo "rin_{$range}_var_pct = $&vin"
  echo "rr2_{$range}_var_pct = $&vr2"
  echo "rin_{$range}_var_ohm = $&din"
  echo "rr2_{$range}_var_ohm = $&dr2"

* capacitance at A with B at AC ground, and at B with A at AC ground
  foreach lvl 0.3 1.65 2.7
    if $lvl = 0.3
      set tag = "0v3"
    end
    if $lvl = 1.65
      set tag = "1v65"
    end
    if $lvl = 2.7
      set tag = "2v7"
    end
    alter VA1 dc=$lvl
    alter VA2 dc=$lvl
    alter VB1 dc=$lvl
    alter VB2 dc=$lvl
    alter VA1 ac=1
    alter VA2 ac=1
    alter VB1 ac=0
    alter VB2 ac=0
    ac lin 1 1e6 1e6
    let cin = -imag(i(VA1))/(2*pi*1e6)*1e15
    let cr2 = -imag(i(VA2))/(2*pi*1e6)*1e15
    echo "cin_a_{$range}_{$tag}_ff = $&cin"
    echo "cr2_a_{$range}_{$tag}_ff = $&cr2"
    alter VA1 ac=0
    alter VA2 ac=0
    alter VB1 ac=1
    alter VB2 ac=1
    ac lin 1 1e6 1e6
    let cin = -imag(i(VB1))/(2*pi*1e6)*1e15
    let cr2 = -imag(i(VB2))/(2*pi*1e6)*1e15
    echo "cin_b_{$range}_{$tag}_ff = $&cin"
    echo "cr2_b_{$range}_{$tag}_ff = $&cr2"
  end
end
.endc

.end
