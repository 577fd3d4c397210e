dr bench of the tia: dynamic range over the noise current
* ============================================================================
* dr.sp  largest photocurrent that holds overload and headroom, over noise
* ============================================================================
.include benches/tia/fixture.inc

Vdd   vdd 0 {vdd}
Xdut  in out vdd 0 tia
Iph   in 0 DC 1u AC 1

.include benches/tia/noise_run.inc

.control
* ----------------------------------------------------------------------------
* Grid
* ----------------------------------------------------------------------------
* The grids of the dc and dc10 benches joined: 20 points a decade to 1 mA,
* 25 uA steps to 5 mA and 50 uA steps to 10 mA, with a guard point at each end.
setplot const
let decade_points = 62
let middle_points = 160
let count = decade_points + middle_points + 101
let current = vector(count)
let k = 0
while k < decade_points
  let current[k] = 1e-6 * 10 ^ ((k - 1) / 20)
  let k = k + 1
end
while k < decade_points + middle_points
  let current[k] = 1e-3 + 25e-6 * (k - decade_points + 1)
  let k = k + 1
end
while k < count
  let current[k] = 5e-3 + 50e-6 * (k - decade_points - middle_points + 1)
  let k = k + 1
end
.endc
.include benches/tia/dc_sweep.inc

.control
* ----------------------------------------------------------------------------
* Largest current that holds both rows
* ----------------------------------------------------------------------------
* The overload and headroom limits, 10 ohm and 50 mV, are applied at each
* grid point in turn, on the figures of the sweep; the range ends at the
* point before the first miss.
let slope_limit    = 10
let headroom_limit = 0.05
let largest = 0
let holding = 1
let k = 1
while k < count - 1
  if holding > 0
    if slope[k] < slope_limit
      let holding = 0
    end
    if distance[k] < headroom_limit
      let holding = 0
    end
    if holding > 0
      let largest = current[k]
    end
  end
  let k = k + 1
end
let largest_ma = largest * 1e3
echo "largest_ma = $&largest_ma"
let noise_rms = $noise_rms
if largest > 0
  let dr_db = 20 * log10(largest / noise_rms)
  echo "dr_db = $&dr_db"
else
  echo "Error: no grid point holds both rows, so dr_db is not given"
end
.endc
.end
