model block run of the ccii ports
* ---------------------------------------------------------------------------
* ccii_port.sp    conveyor port responses and noise for the model
* ---------------------------------------------------------------------------

.include corner.spice

* fast = 1 for the 10 MHz range, level 0, 1, 2 for 0.3 V, VDD/2, VDD - 0.3 V,
* and a level above 2 in millivolts for the long records
.param fast   = 1
.param level  = 1
.param vin_dc = {level == 0 ? 0.3 : (level == 1 ? vdd/2 : (level == 2 ? vdd - 0.3 : level/1000))}

* The bias current of each range, ib_r10 and ib_r1, is what the filter's
* bias block delivers in the network run at the same corner, and comes in
* through corner.spice. The bias block itself cost Newton's operating point
* at ss_cold.
vvdd   vdd   0     {vdd}
iib    vdd   ibp   {fast == 1 ? ib_r10 : ib_r1}

* conveyor wired as CCII2: XS on X, Z held at the level
vy     y     0     dc {vin_dc} ac 0
xdut   y     x     x    z    ibp  vdd 0 ccii
ix     x     0     dc 0 ac 0
vz     z     0     dc {vin_dc} ac 0

* Z current as a voltage for .noise
hz     zo    0     vz 1

.nodeset v(x)={vin_dc}

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach sel 1 0
  alterparam fast = $sel
  foreach lev 0 1 2
    alterparam level = $lev
    reset
    set case = r{$sel}l{$lev}

    let ib_ua = @iib[dc]*1e6
    echo "case $case"
    echo "ib_ua = $&ib_ua"

* Y driven, X open
    alter @vy[acmag] = 1
    ac dec 50 1k 1g
    wrdata port_{$case}_y.dat v(x) i(vz) i(vy)
    alter @vy[acmag] = 0
    destroy all

* 1 A drawn from X, Y at AC ground
    alter @ix[acmag] = 1
    ac dec 50 1k 1g
    wrdata port_{$case}_x.dat v(x) i(vz) i(vy)
    alter @ix[acmag] = 0
    destroy all

* Z driven, X open
    alter @vz[acmag] = 1
    ac dec 50 1k 1g
    wrdata port_{$case}_z.dat v(x) i(vz) i(vy)
    alter @vz[acmag] = 0
    destroy all

* Y-referred voltage noise with X open, and Z short-circuit current noise,
* in the 10 MHz range when corner.spice asks for noise
    if $sel = 1 & noise_runs = 1
      noise v(x) vy dec 25 1k 1g
      setplot noise1
      wrdata port_{$case}_ny.dat inoise_spectrum
      destroy all
      noise v(zo) vy dec 25 1k 1g
      setplot noise1
      wrdata port_{$case}_nz.dat onoise_spectrum
      destroy all
    end
  end
end
.endc

.end
