* ============================================================================
* standin.inc  behavioural comparator with set offset, delays and levels
* ============================================================================
* decide swings between vss and vdd through vdd/2 exactly where inp - inn
* equals vos. Two matched lines delay it by delay_a and delay_b; join = 1
* takes the lower of the two (rise after the longer, fall after the shorter),
* join = 0 the higher. Above 100 mV of overdrive the output takes a third
* line, delay_fast, so the delay at 500 mV is set apart from the one at 10 mV.
* That line carries a decision 25 times softer, whose edge at 500 mV lasts
* several 10 ps steps, so its crossing is read as exactly as at 10 mV.
* out maps that swing onto low and high, each tilted with inp about the
* points 0.3 V and 1.15 V at which the op bench reads them.
.subckt standin inp inn out vdd vss
+ vos=0 delay_a=1n delay_b=1n join=1 delay_fast=1n cin=50f rsupply=4.8k
+ low=0 high=1.2 low_tilt=0 high_tilt=0

* supply current and input capacitance
Rsupply vdd vss {rsupply}
Cin     inp vss {cin}

* decision and its delays
Bdecide decide vss V = v(vdd, vss) / 2 * (1 + tanh((v(inp, inn) - {vos}) / 2m))
Tline_a decide vss line_a vss Z0=1k TD={delay_a}
Rline_a line_a vss 1k
Tline_b decide vss line_b vss Z0=1k TD={delay_b}
Rline_b line_b vss 1k
Bsoft   soft vss V = v(vdd, vss) / 2 * (1 + tanh((v(inp, inn) - {vos}) / 50m))
Tfast   soft vss fast vss Z0=1k TD={delay_fast}
Rfast   fast vss 1k
Bslow   slow vss V = {join} > 0.5 ? min(v(line_a), v(line_b)) : max(v(line_a), v(line_b))
Bpick   pick vss V = v(inp, inn) - {vos} > 0.1 ? v(fast) : v(slow)

* output levels
Bout    out vss V = {low} + {low_tilt} * (v(inp) - 0.3)
+ + ({high} + {high_tilt} * (v(inp) - 1.15) - {low} - {low_tilt} * (v(inp) - 0.3)) * v(pick) / v(vdd, vss)
.ends standin
