* ---------------------------------------------------------------------------
* settle.inc    1 V steps to both window edges, shared body
* ---------------------------------------------------------------------------
* The deck that includes this file sets window, edge, grid, burst and fast,
* and in .control the figure name and the tran steps.

* step times
.param t1    = 1e-6
.param t2    = {t1 + window}
.param tramp = {t2 + window}
.param t3    = {tramp + window}
.param t4    = {t3 + window}

* level held for the operating points
.param target = 0
.param hold   = {target == 0 ? 0.3 : (target == 1 ? 1.3 : (target == 2 ? vdd - 0.3 : vdd - 1.3))}

* supplies and reference
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* range select
vrange rsel  0     {fast*vddl}
rrange rsel  range 1k

* input steps
vin    src   0     dc {hold} pwl(
+ 0                    1.3
+ {t1}                 1.3
+ {t1 + edge}          0.3
+ {t2}                 0.3
+ {t2 + edge}          1.3
+ {tramp}              1.3
+ {t3 - window/3}      {vdd - 1.3}
+ {t3}                 {vdd - 1.3}
+ {t3 + edge}          {vdd - 0.3}
+ {t4}                 {vdd - 0.3}
+ {t4 + edge}          {vdd - 1.3} )
rin    src   in    50

* Pulse trains put breakpoints on a fine grid for a burst after each step,
* because the maximum step of tran holds for the whole run.
vgrid1 grid1 0     pulse(0 1 {t1} {grid} {grid} {grid} {4*grid} {burst/(4*grid)})
vgrid2 grid2 0     pulse(0 1 {t2} {grid} {grid} {grid} {4*grid} {burst/(4*grid)})
vgrid3 grid3 0     pulse(0 1 {t3} {grid} {grid} {grid} {4*grid} {burst/(4*grid)})
vgrid4 grid4 0     pulse(0 1 {t4} {grid} {grid} {grid} {4*grid} {burst/(4*grid)})
rgrid1 grid1 0     1k
rgrid2 grid2 0     1k
rgrid3 grid3 0     1k
rgrid4 grid4 0     1k

* device under test
xdut   in out range iref vdd vddl 0 aafilter
cload  out   0     5p

* node sets at the input level help Newton iteration in the 1 MHz range
.nodeset v(xdut.x1)={hold}
.nodeset v(xdut.n1)={hold}
.nodeset v(xdut.xcore.n2)={hold}
.nodeset v(xdut.x2)={hold}
.nodeset v(out)={hold}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(src) v(out)

* settled output at each final level
foreach step 0 1 2 3
  alterparam target = $step
  reset
  op
  let offset = v(out) - v(src)
  set offset$step = "$&offset"
  destroy all
end
set offsets = ( $offset0 $offset1 $offset2 $offset3 )

alterparam target = 1
reset
tran $tstep $tstop 0 $tmax
let window = $window
let count = length(time)
let index = vector(count)
let starts = vector(4)
let starts[0] = $t1
let starts[1] = $t1 + window
let starts[2] = $t1 + 3*window
let starts[3] = $t1 + 4*window
let step = 0

foreach offset $offsets
  let start  = starts[$&step]
  let t50    = start + 1e-9
  let stop   = start + window
  let inside = (time ge t50)*(time le stop)
  let last   = vecmax(inside*index)
  let final  = v(src)[$&last] + ($offset)
  let error  = abs(v(out) - final)

* last sample outside the band, then interpolate the exit
  let outside = vecmax(inside*(error gt 1e-3)*index)
  let settle  = window
  if outside < last
    let e0 = error[$&outside]
    let e1 = error[$&outside + 1]
    let ta = time[$&outside]
    let tb = time[$&outside + 1]
    let settle = ta + (tb - ta)*(e0 - 1e-3)/(e0 - e1) - t50
  end
  let settle = settle*1e9
  echo "$figure = $&settle"

* largest error in the second half of the window shows a late servo excursion
  let late = vecmax(error*(time ge start + window/2)*inside)*1e3
  echo "late_error_mv = $&late"

* undershoot and overshoot of the steps that end at a window edge
  if step = 0
    let lowest = vecmin(v(out)*inside + 1e3*(1 - inside))
    set edge_min = "$&lowest"
  end
  if step = 2
    let highest = vecmax(v(out)*inside - 1e3*(1 - inside))
    set edge_max = "$&highest"
  end
  let step = step + 1
end
echo "edge_min_v = $edge_min"
echo "edge_max_v = $edge_max"
.endc
