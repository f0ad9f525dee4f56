* ---------------------------------------------------------------------------
* lvlshift_corner.sp    level shifter delays and power-up, slow cold
* ---------------------------------------------------------------------------

.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=3.6 vddl=1.08

.include ../../../build/netlist/lvlshift.spice

.option method=gear reltol=1e-4

* switching run: RANGE through 1 k, 0.5 ns edges
VDD   vdd  0   {vdd}
VDDL  vddl 0   {vddl}
VR    rs   0   pulse(0 {vddl} 20n 0.5n 0.5n 100n 200n)
RR    rs   rng 1k
X1    rng  h   hb  vddl vdd 0 lvlshift
CH    h    0   1.5p
CHB   hb   0   1.5p

* power-up run: VDDL and RANGE at 0, VDD ramps in 50 us
VDDP  vddp 0   pwl(0 0 50u {vdd})
X2    0    hp  hbp 0 vddp 0 lvlshift
CHP   hp   0   1.5p
CHBP  hbp  0   1.5p

.control
set num_threads=1
tran 0.05n 300n
let vs = v(vdd)
let v90 = 0.9*vs[0]
let v10 = 0.1*vs[0]
let v50 = 0.5*vs[0]
let i50 = 0.5*v(vddl)[0]

* RANGE rising at 20 ns: RNG_H rises, RNG_HB falls
meas tran t_in_r when v(rng)=i50 rise=1
meas tran h_r50 when v(h)=v50 rise=1
meas tran h_r90 when v(h)=v90 rise=1
meas tran h_r10 when v(h)=v10 rise=1
meas tran hb_f50 when v(hb)=v50 fall=1
meas tran hb_f10 when v(hb)=v10 fall=1
meas tran hb_f90 when v(hb)=v90 fall=1

* RANGE falling at 120.5 ns
meas tran t_in_f when v(rng)=i50 fall=1
meas tran h_f50 when v(h)=v50 fall=1
meas tran h_f10 when v(h)=v10 fall=1
meas tran h_f90 when v(h)=v90 fall=1
meas tran hb_r50 when v(hb)=v50 rise=1
meas tran hb_r90 when v(hb)=v90 rise=1
meas tran hb_r10 when v(hb)=v10 rise=1

* settled supply current, both states
meas tran idd_high avg i(VDD) from=90n to=115n
meas tran idd_low avg i(VDD) from=270n to=295n

let rise_h_ns = (h_r50 - t_in_r)*1e9
let fall_hb_ns = (hb_f50 - t_in_r)*1e9
let full_r_ns = (max(h_r90, hb_f10) - t_in_r)*1e9
let fall_h_ns = (h_f50 - t_in_f)*1e9
let rise_hb_ns = (hb_r50 - t_in_f)*1e9
let full_f_ns = (max(h_f10, hb_r90) - t_in_f)*1e9
let edge_h_rise_ns = (h_r90 - h_r10)*1e9
let edge_h_fall_ns = (h_f10 - h_f90)*1e9
let edge_hb_rise_ns = (hb_r90 - hb_r10)*1e9
let edge_hb_fall_ns = (hb_f10 - hb_f90)*1e9
let idd_high_na = -idd_high*1e9
let idd_low_na = -idd_low*1e9
echo "delay_rng_h_rise_ns = $&rise_h_ns"
echo "delay_rng_hb_fall_ns = $&fall_hb_ns"
echo "full_swing_after_rise_ns = $&full_r_ns"
echo "delay_rng_h_fall_ns = $&fall_h_ns"
echo "delay_rng_hb_rise_ns = $&rise_hb_ns"
echo "full_swing_after_fall_ns = $&full_f_ns"
echo "edge_rng_h_rise_ns = $&edge_h_rise_ns"
echo "edge_rng_h_fall_ns = $&edge_h_fall_ns"
echo "edge_rng_hb_rise_ns = $&edge_hb_rise_ns"
echo "edge_rng_hb_fall_ns = $&edge_hb_fall_ns"
echo "idd_settled_high_na = $&idd_high_na"
echo "idd_settled_low_na = $&idd_low_na"

* power-up
tran 10n 60u
let hp_end = v(hp)[length(v(hp))-1]
let hbp_end = v(hbp)[length(v(hbp))-1]
let hp_max = vecmax(v(hp))
echo "powerup_rng_h_v = $&hp_end"
echo "powerup_rng_hb_v = $&hbp_end"
echo "powerup_rng_h_max_v = $&hp_max"
.endc

.end
