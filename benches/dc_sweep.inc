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
* A run of three or more equally spaced grid points is one dc sweep, which
* starts each point from the solution before it and needs a few iterations
* where a cold operating point needs many. Any other point is an operating
* point of its own. The swept values must be the grid's.
let k = 0
while k < count
  let last = k
  if k < count - 2
    let spacing = current[k + 1] - current[k]
    let last = k + 1
    let more = 1
    while more > 0
      let more = 0
      if last < count - 1
        if abs(current[last + 1] - current[last] - spacing) < 1e-9 * abs(spacing)
          let last = last + 1
          let more = 1
        end
      end
    end
  end
  if last - k >= 2
    let first_current = current[k]
    let last_current = current[last]
    dc Iph $&first_current $&last_current $&spacing
    let run_points = last - k + 1
    if length(v(out)) <> run_points
      echo "Error: the dc sweep from grid point $&k gave the wrong number of points"
    end
    let swept = "i-sweep"
    let j = 0
    while j < run_points
      if abs(swept[j] - current[k + j]) > 1e-9 * abs(spacing)
        echo "Error: the dc sweep missed the grid at point $&k"
      end
      let const.output[k + j] = v(out)[j]
      let const.supply[k + j] = v(vdd)[j]
      let j = j + 1
    end
    destroy
    let k = last + 1
  else
    let step = current[k]
    alter Iph dc = $&step
    op
    let const.output[k] = v(out)
    let const.supply[k] = v(vdd)
    destroy
    let k = k + 1
  end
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
