* ---------------------------------------------------------------------------
* cbank_cap.sp    cbank capacitance at T in both ranges
* ---------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3

.include ../../../build/netlist/cbank.spice

* supplies and range
VDD   vdd 0   {vdd}
VH    rh  0   0
VHB   rhb 0   {vdd}

* device under test and a lone unit for reference
VT    t   0   dc {vdd/2} ac 1
X1    t   rh  rhb vdd 0 cbank
VU    u   0   dc {vdd/2} ac 1
XC1   u   0   cap_cmim w=36.46u l=36.465u m=1

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"

* unit capacitance at mid level
ac lin 1 1meg 1meg
let cunit = -imag(i(VU))/(2*pi*1e6)*1e15
set cunit = "$&cunit"

* both ranges at 1 MHz and 10 MHz, mid level
foreach f 1 10
  alter VH dc=$vsup
  alter VHB dc=0
  ac lin 1 {$f}e6 {$f}e6
  let c = -imag(i(VT))/(2*pi*$f*1e6)*1e15
  echo "c_r10_f{$f}m_ff = $&c"
  alter VH dc=0
  alter VHB dc=$vsup
  ac lin 1 {$f}e6 {$f}e6
  let c = -imag(i(VT))/(2*pi*$f*1e6)*1e15
  echo "c_r1_f{$f}m_ff = $&c"
end

* level sweep at 1 MHz: added load in the 10 MHz range, spread and pole in the 1 MHz range
set addmax = 0
set c1min = 1e9
set c1max = 0
set fpmin = 1e12
foreach lvl 0.3 1.0 1.65 2.0 2.3 2.7
  alter VT dc=$lvl
  alter VH dc=$vsup
  alter VHB dc=0
  ac lin 1 1e6 1e6
  let c0 = -imag(i(VT))/(2*pi*1e6)*1e15
  set c0 = "$&c0"
  alter VH dc=0
  alter VHB dc=$vsup
  ac lin 1 1e6 1e6
  let c1 = -imag(i(VT))/(2*pi*1e6)*1e15
  let g1 = -real(i(VT))
  let cu = (c1 - $c0)*1e-15
  let ron = g1/(2*pi*1e6*cu)^2
  let fp = 1/(2*pi*ron*cu)/1e6
  let add = $c0 - $cunit
  if add > $addmax
    set addmax = "$&add"
  end
  if c1 < $c1min
    set c1min = "$&c1"
  end
  if c1 > $c1max
    set c1max = "$&c1"
  end
  if fp < $fpmin
    set fpmin = "$&fp"
  end
end
let spread = $c1max - $c1min
echo "c_unit_ff = $cunit"
echo "tg_load_r10_ff = $addmax"
echo "c_r1_level_spread_ff = $&spread"
echo "tg_pole_min_mhz = $fpmin"
.endc

.end
