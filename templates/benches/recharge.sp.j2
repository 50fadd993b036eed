{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} recharge of VA through M1, |VIN - VA| 1 ns before H falls at actuator_max
* time step at most {{ parts.number(t.step) }} ns around each pulse, at most {{ parts.number(t.whole.coarse_step) }} ns in the tracks, over {{ parts.number(t.whole.end) }} ns, about {{ t.whole.points }} points

{{ parts.block(chip.actuator_max, t.pulses) }}

.control
{{ parts.stepped(t.whole) | trim }}

* The difference is formed before it is read, because VA itself is near 3.3 V and a read of each
* node alone would round the sub-microvolt shortfall away.
let short = v(VIN) - v(VA)
meas tran recharge_v find short at={{ parts.ns(t.recharge_at) }}
let recharge_mv = 1e3 * abs(recharge_v)
print recharge_mv
.endc
.end
