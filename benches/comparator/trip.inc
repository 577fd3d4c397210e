* ============================================================================
* trip.inc  trip point from coarse and fine DC sweeps of inp
* ============================================================================
* The deck that includes this drives inp through Vinp, whose DC value the
* sweeps set, and leaves trip, vth_v and half in the const plot. A run that
* finds no upward crossing of vdd/2 prints an error and stops before any
* figure.

* The sweep's first point, with inp 300 mV below the threshold, failed to
* converge on the extracted cell at ff_rwcs and 0.38 V. A 1 Tohm shunt at
* every node lets it converge and moves the input capacitance by 0.004 %;
* more gmin and source steps also converged but took 40 times longer.
.options rshunt=1e12

.control
let vth_v = @vinn[dc]
let half  = 0
let trip  = 0
let found = 0

* ----------------------------------------------------------------------------
* Coarse sweep
* ----------------------------------------------------------------------------
* 601 points, 1 mV apart, from vth - 300 mV to vth + 300 mV
let first = vth_v - 0.3
let last  = vth_v + 0.3
dc Vinp $&first $&last 1m
let level = v(out)
let swept = v(inp)
let const.half = v(vdd)[0] / 2
let count = length(level)
let k = 0
while k < count - 1
  if level[k] < half
    if level[k + 1] >= half
      let const.trip = swept[k] + (half - level[k]) * (swept[k + 1] - swept[k]) / (level[k + 1] - level[k])
      let const.found = 1
      break
    end
  end
  let k = k + 1
end
if found < 1
  echo "Error: out does not cross vdd/2 upward from vth - 300 mV to vth + 300 mV"
  quit 1
end

* ----------------------------------------------------------------------------
* Fine sweep
* ----------------------------------------------------------------------------
* 41 points, 0.05 mV apart, over 2 mV centred on the coarse crossing
let const.found = 0
let first = trip - 1m
let last  = trip + 1m
dc Vinp $&first $&last 0.05m
let level = v(out)
let swept = v(inp)
let count = length(level)
let k = 0
while k < count - 1
  if level[k] < half
    if level[k + 1] >= half
      let const.trip = swept[k] + (half - level[k]) * (swept[k + 1] - swept[k]) / (level[k + 1] - level[k])
      let const.found = 1
      break
    end
  end
  let k = k + 1
end
if found < 1
  echo "Error: out does not cross vdd/2 upward within 1 mV of the coarse crossing"
  quit 1
end
.endc
