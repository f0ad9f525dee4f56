* ---------------------------------------------------------------------------
* bias_ok.sp    BIAS_OK trip levels on VDD and IREF
* ---------------------------------------------------------------------------
* corners: tt ss_cold ff_hot

.include corner.spice

.option method=gear reltol=1e-4

* VDD comes up in 50 us with IREF and VDDL off, then VDDL comes up and IREF
* is ramped in. VDD then goes down to 2.3 V and back at about 2 mV/us, slow
* enough that the comparator's delay adds only a few millivolts to either
* trip. Last, IREF is ramped out and back, VDD goes off with VDDL up, and VDD
* returns with VDDL off before VDDL follows.
VDD   vdd  0   pwl(0 0 50u {vdd} 170u {vdd} 570u 2.3 970u {vdd} 1110u {vdd} 1160u 0
+                  1175u 0 1225u {vdd})
VDDL  vddl 0   pwl(0 0 52u 0 53u {vddl} 1170u {vddl} 1171u 0 1235u 0 1236u {vddl})
VHB   rhb  0   0

* reference current with its source resistance, into a 0 V probe
VREF  vref 0   {vdd}
IREF  vref iref pwl(0 0 60u 0 160u 10u 1000u 10u 1100u 0 1102u 0 1103u 10u)
RREF  vref iref 10meg
VPR   iref irefp 0

* each output into the diode at the bias input of its cell
X1    irefp rhb o1 o2 o3 os nr pg vdd 0 bias
X2    nr pg ok vddl vdd 0 bias_ok
XL1   o1   o1  ls 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XL2   o2   o2  ls 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XL3   o3   o3  ls 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
XLS   os   os  ls 0 sg13_hv_nmos w=20u l=8u ng=5 m=1
VLS   ls   0   0

* standard cell input
CLOG  ok   0   5f

.control
set num_threads=1
save v(vdd) v(vddl) v(ok) i(VPR) i(VDD) i(VDDL) i(VLS)
tran 50n 1260u 0 50n
let half = 0.5*v(vddl)

* IREF ramped in and out
meas tran t_ir when v(ok)=half rise=1 from=60u to=160u
meas tran t_if when v(ok)=half fall=1 from=1000u to=1100u
meas tran iref_rise find i(VPR) at=t_ir
meas tran iref_fall find i(VPR) at=t_if

* VDD down and up again
meas tran t_vf when v(ok)=half fall=1 from=170u to=570u
meas tran t_vr when v(ok)=half rise=1 from=570u to=970u
meas tran vdd_fall find v(vdd) at=t_vf
meas tran vdd_rise find v(vdd) at=t_vr

* levels: high, without IREF, with VDD off, with VDDL off, and at the end
meas tran ok_high avg v(ok) from=980u to=995u
meas tran ok_noiref max v(ok) from=53u to=60u
meas tran ok_vddoff max v(ok) from=1145u to=1170u
meas tran ok_vddloff max v(ok) from=1225u to=1235u
meas tran ok_last avg v(ok) from=1245u to=1260u

* supply currents with BIAS_OK high, outputs taken out of the VDD current
meas tran idd avg i(VDD) from=980u to=995u
meas tran iload avg i(VLS) from=980u to=995u
meas tran iddl avg i(VDDL) from=980u to=995u

let iref_rise_ua = iref_rise*1e6
let iref_fall_ua = iref_fall*1e6
let hyst_mv = (vdd_rise - vdd_fall)*1e3
let own_ua = (-idd - iload)*1e6
let iddl_na = -iddl*1e9
echo "vdd_trip_rise_v = $&vdd_rise"
echo "vdd_trip_fall_v = $&vdd_fall"
echo "vdd_hysteresis_mv = $&hyst_mv"
echo "iref_trip_rise_ua = $&iref_rise_ua"
echo "iref_trip_fall_ua = $&iref_fall_ua"
echo "bias_ok_high_v = $&ok_high"
echo "bias_ok_no_iref_v = $&ok_noiref"
echo "bias_ok_vdd_off_v = $&ok_vddoff"
echo "bias_ok_vddl_off_v = $&ok_vddloff"
echo "bias_ok_last_v = $&ok_last"
echo "bias_own_ua = $&own_ua"
echo "bias_ok_iddl_na = $&iddl_na"
.endc

.end
