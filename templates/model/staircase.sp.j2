{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} actuator staircase, VOUTP - VOUTN over {{ stairs.levels | length }} measured pulses with the actuator moved before each
* time step at most {{ '%g' % t.step }} ns around each pulse, at most {{ '%g' % t.whole.coarse_step }} ns in the tracks, over {{ '%g' % t.whole.end }} ns, about {{ t.whole.points }} points

{{ parts.block(chip.actuator_min, t.pulses) }}

* ACTUATOR STEPS
* The actuator is actuator_min plus the step capacitors that the level of node STAIRS joins to VB.
* The level moves in the middle of a reset, while VB is near 0 V, and a step capacitor that leaves
* VB is shorted to ground, so each joins at the 0 V it holds. roff is 1e12 and not the settle
* bench's 1e16, because 1e16 stopped the behavioural block at its first D fall with KLU (timestep
* too small at the step node). ngspice's capacitor of a given expression read the same samples
* within 10 uV but made the transistor block ten times slower.
{{ parts.stairs(stairs.points, [stairs.size] * stairs.count, '1e12') }}

.control
set wr_singlescale
set wr_vecnames
{{ parts.stepped(t.whole) | trim }}
let out = v(VOUTP) - v(VOUTN)
wrdata {{ stairs.wave }} out
.endc
.end
