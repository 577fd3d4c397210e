* ============================================================================
* dc_sweep.inc  stepped DC transfer and its least slope and headroom
* ============================================================================
* The deck that includes this defines the vector current, whose first and
* last points only serve the central differences of their neighbours.

* Every grid point is solved to reltol 1e-6 and vntol 1 nV. At the default
* reltol a point can stop about 1 mV from its solution, while a 50 uA central
* difference at 12 ohm spans only 0.6 mV.
.options reltol=1e-6 vntol=1n

* Source of the swept runs: grid_first times grid_ratio to the power
* grid_index, plus grid_step times grid_index, drawn from in as Iph is. It
* carries no current while grid_first and grid_step are held at zero.
Vgrid_first grid_first 0 DC 0
Vgrid_ratio grid_ratio 0 DC 1
Vgrid_step  grid_step  0 DC 0
Vgrid_index grid_index 0 DC 0
Bgrid       in 0 I = v(grid_first) * pow(v(grid_ratio), v(grid_index)) + v(grid_step) * v(grid_index)

.control
let count = length(current)
let output = vector(count)
let supply = vector(count)

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* A run of three or more grid points with equal steps or equal ratios is one
* dc sweep of the index of Bgrid, which starts each point from the solution
* before it and needs a few iterations where a cold operating point needs
* many. Any other point is an operating point of its own. The sources are
* set by alter from the grid's vectors, never through printed text, and the
* currents of a sweep must be the grid's.
save all @bgrid[i]
let k = 0
while k < count
  let last = k
  let run_ratio = 1
  let run_step = 0
  if k < count - 2
    let spacing = current[k + 1] - current[k]
    let linear_last = k + 1
    let more = 1
    while more > 0
      let more = 0
      if linear_last < count - 1
        if abs(current[linear_last + 1] - current[linear_last] - spacing) < 1e-9 * abs(spacing)
          let linear_last = linear_last + 1
          let more = 1
        end
      end
    end
    if linear_last - k >= 2
      let last = linear_last
      let run_step = spacing
    else
      if current[k] > 0
        let ratio = current[k + 1] / current[k]
        let geometric_last = k + 1
        let more = 1
        while more > 0
          let more = 0
          if geometric_last < count - 1
            if abs(current[geometric_last + 1] / current[geometric_last] - ratio) < 1e-9 * ratio
              let geometric_last = geometric_last + 1
              let more = 1
            end
          end
        end
        if geometric_last - k >= 2
          let last = geometric_last
          let run_ratio = ratio
        end
      end
    end
  end

  if last - k >= 2
    let first_current = current[k]
    let run_points = last - k + 1
    let last_index = run_points - 1
    alter Iph dc = 0
    alter Vgrid_first dc = first_current
    alter Vgrid_ratio dc = run_ratio
    alter Vgrid_step dc = run_step
    dc Vgrid_index 0 $&last_index 1
    if length(v(out)) <> run_points
      echo "Error: the dc sweep from grid point $&k gave the wrong number of points"
    end
    let swept = @bgrid[i]
    let j = 0
    while j < run_points
      if abs(swept[j] - current[k + j]) > 1e-9 * abs(current[k + j])
        echo "Error: the dc sweep missed the grid at point $&k"
      end
      let const.output[k + j] = v(out)[j]
      let const.supply[k + j] = v(vdd)[j]
      let j = j + 1
    end
    destroy
    alter Vgrid_first dc = 0
    alter Vgrid_step dc = 0
    let k = last + 1
  else
    let step = current[k]
    alter Iph dc = step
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
