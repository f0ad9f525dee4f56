ccii Z output at the window edges, ss_cold
* ---------------------------------------------------------------------------
* ccii_z_ss_cold.sp    Z idle error and output resistance, ss_cold
* ---------------------------------------------------------------------------

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=3.0 level=0.3 ib=20u

.include ../../../build/netlist/ccii.spice

vvdd  vdd 0 {vdd}
iib   vdd ib {ib}
vy    y   0 {level}
xdut  y x x z ib vdd 0 ccii
cx    x   0 6p
vz    z   0 {level}

.control
set num_threads=1
foreach bias 20u 5u
  foreach vlevel 0.3 2.7
    alterparam ib = $bias
    alterparam level = $vlevel
    reset
    let low = $vlevel - 0.01
    let high = $vlevel + 0.01
    dc vz $&low $&high 0.01
    let iz = i(vz)
    let rz = 0.02 / (iz[0] - iz[2])
    let iq = iz[1] * 1e6
    let rzk = abs(rz) / 1000
    echo "case ib $bias level $vlevel"
    echo "z_idle_error_ua = $&iq"
    echo "z_rout_kohm = $&rzk"
  end
end
.endc
.end
