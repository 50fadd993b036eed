{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} hold pedestal, step of VOUTP - VOUTN across H rising at actuator_max
* time step at most {{ '%g' % t.step }} ns around each pulse, at most {{ '%g' % t.whole.coarse_step }} ns in the tracks, over {{ '%g' % t.whole.end }} ns, about {{ t.whole.points }} points

{{ parts.block(chip.actuator_max, t.pulses) }}

.control
{{ parts.stepped(t.whole) | trim }}
let out = v(VOUTP) - v(VOUTN)
meas tran out_tracked find out at={{ parts.ns(t.pedestal[0]) }}
* Read the held output 1 ns before R falls, not a few ns after H rises: each follower bootstraps
* its own gate through C_gs, so the step keeps growing for about 100 ns after the edge.
meas tran out_held find out at={{ parts.ns(t.pedestal[1]) }}
let pedestal_mv = 1e3 * abs(out_held - out_tracked)
print pedestal_mv
.endc
.end
