* ============================================================================
* dc_sweep.inc  stepped DC transfer and its least slope and headroom
* ============================================================================
* The deck that includes this defines the vector current, whose first and
* last points only serve the central differences of their neighbours.

* Every grid point is solved to reltol 1e-6 and vntol 1 nV. At the default
* reltol a point can stop about 1 mV from its solution, while a 50 uA central
* difference at 12 ohm spans only 0.6 mV.
.options reltol=1e-6 vntol=1n
.control
let count = length(current)
let output = vector(count)
let supply = vector(count)

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
let k = 0
while k < count
  let step = current[k]
  alter Iph dc = $&step
  op
  let const.output[k] = v(out)
  let const.supply[k] = v(vdd)
  destroy
  let k = k + 1
end
setplot const

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Central difference and rail distance at each grid point; the guard points
* at either end keep zero and are never read.
let slope    = vector(count) * 0
let distance = vector(count) * 0
let slope_min = 1e30
let slope_at = 0
let headroom = 1e30
let k = 1
while k < count - 1
  let slope[k] = (output[k + 1] - output[k - 1]) / (current[k + 1] - current[k - 1])
  let distance[k] = output[k]
  if supply[k] - output[k] < distance[k]
    let distance[k] = supply[k] - output[k]
  end
  if slope[k] < slope_min
    let slope_min = slope[k]
    let slope_at = current[k]
  end
  if distance[k] < headroom
    let headroom = distance[k]
  end
  let k = k + 1
end
let slope_min_ohm = slope_min
let slope_at_ma = slope_at * 1e3
let headroom_mv = headroom * 1e3
let vout_end_v = output[count - 2]
let points = count - 2
echo "points = $&points"
echo "slope_min_ohm = $&slope_min_ohm"
echo "slope_at_ma = $&slope_at_ma"
echo "headroom_mv = $&headroom_mv"
echo "vout_end_v = $&vout_end_v"
.endc
