* ---------------------------------------------------------------------------
* bias_out.sp    bias output currents in both ranges
* ---------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3

.include ../../../build/netlist/bias.spice

* supplies and range
VDD   vdd  0   {vdd}
VREF  vref 0   {vdd}
VH    rh   0   {vdd}
VHB   rhb  0   0

* reference current with its source resistance
IREF  vref iref 10u
RREF  vref iref 10meg

* outputs into sources at the load level
VO1   o1   0   0.9
VO2   o2   0   0.9
VO3   o3   0   0.9
VOS   os   0   0.9

X1    iref rhb o1 o2 o3 os nr pg vdd 0 bias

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

* outputs at 0.9 V
  alter VO1 dc=0.9
  alter VO2 dc=0.9
  alter VO3 dc=0.9
  alter VOS dc=0.9
  op
  let ib1 = i(VO1)*1e6
  let ib2 = i(VO2)*1e6
  let ib3 = i(VO3)*1e6
  let ibs = i(VOS)*1e6
  let own = -i(VDD)*1e6 - ib1 - ib2 - ib3 - ibs
  let vref = v(iref)
  echo "ib1_{$range}_ua = $&ib1"
  echo "ib2_{$range}_ua = $&ib2"
  echo "ib3_{$range}_ua = $&ib3"
  echo "ibs_{$range}_ua = $&ibs"
  echo "own_{$range}_ua = $&own"
  echo "iref_{$range}_v = $&vref"
  set ib1_{$range} = "$&ib1"
  set ibs_{$range} = "$&ibs"

* output level from 0.5 V to 1.3 V
  alter VO1 dc=0.5
  alter VOS dc=0.5
  op
  let lo1 = i(VO1)
  let los = i(VOS)
  set lo1 = "$&lo1"
  set los = "$&los"
  alter VO1 dc=1.3
  alter VOS dc=1.3
  op
  let d1 = (i(VO1) - $lo1)/$lo1*100
  let ds = (i(VOS) - $los)/$los*100
  echo "ib1_{$range}_level_pct = $&d1"
  echo "ibs_{$range}_level_pct = $&ds"
end

let ratio1 = $ib1_r10/$ib1_r1
let ratios = $ibs_r10/$ibs_r1
echo "ib1_ratio = $&ratio1"
echo "ibs_ratio = $&ratios"

* reference removed
alter IREF dc=0
alter RREF r=1e15
alter VO1 dc=0.9
alter VOS dc=0.9
alter VH dc=$vsup
alter VHB dc=0
op
let z1 = i(VO1)*1e9
let zs = i(VOS)*1e9
echo "ib1_noref_na = $&z1"
echo "ibs_noref_na = $&zs"
.endc

.end
