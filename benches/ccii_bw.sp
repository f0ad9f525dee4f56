ccii closed-loop Y-to-X bandwidth into 6.5 pF
* ---------------------------------------------------------------------------
* ccii_bw.sp    follower bandwidth of one conveyor at three input levels
* ---------------------------------------------------------------------------

.param level  = 1
.param vin_dc = {level == 0 ? 0.3 : (level == 1 ? vdd/2 : vdd - 0.3)}

* supply and 20 uA bias of the 10 MHz range
vvdd  vdd 0   {vdd}
iib   vdd ib  20u

* follower with X driving C1' and the next stage
vy    src 0   dc {vin_dc} ac 1
ry    src y   50
xdut  y x x z ib vdd 0 ccii
cx    x   0   6.5p
vz    z   0   dc {vdd/2}

.option method=gear reltol=1e-4

* Newton misses the operating point at some corners without node shunts and
* falls back to a transient one.
.option rshunt=1e12
.nodeset v(x)={vin_dc} v(z)={vdd/2}

.control
set num_threads=1
save v(x) v(y)

foreach lev 0 1 2
  alterparam level = $lev
  reset
  ac dec 100 100k 1g

* first point 3 dB below the low-frequency gain
  let freq   = real(frequency)
  let gain   = db(v(x)/v(y))
  let target = gain[0] - 3
  let count  = length(gain)
  let index  = vector(count)
  let first  = vecmin(index + count*(gain ge target))

* log-linear interpolation, 0 when no crossing
  let bw = 0
  if first > 0
    if first < count
      let g0 = gain[$&first - 1]
      let g1 = gain[$&first]
      let f0 = log10(freq[$&first - 1])
      let f1 = log10(freq[$&first])
      let bw = 10^(f0 + (f1 - f0)*(target - g0)/(g1 - g0)) / 1e6
    end
  end
  echo "bw_mhz = $&bw"
  destroy all
end
.endc

.end
