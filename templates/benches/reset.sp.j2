{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} reset residual on VB at actuator_max, injection after R falls at actuator_min
* time step at most {{ parts.number(t.step) }} ns around each pulse, at most {{ parts.number(t.whole.coarse_step) }} ns in the tracks, over {{ parts.number(t.whole.end) }} ns, about {{ t.whole.points }} points in each of two runs

{{ parts.block(chip.actuator_max, t.pulses) }}

.control
* RESIDUAL AT ACTUATOR_MAX
{{ parts.stepped(t.whole) | trim }}
meas tran vb_end find v(VB) at={{ parts.ns(t.residual_at) }}
let vb_residual_mv = 1e3 * abs(vb_end)
print vb_residual_mv

* INJECTION AT ACTUATOR_MIN
alterparam actuator={{ parts.pf(chip.actuator_min) }}
reset
{{ parts.stepped(t.whole) | trim }}
meas tran vb_reset find v(VB) at={{ parts.ns(t.residual_at) }}
meas tran vb_high max v(VB) from={{ parts.ns(t.injection[0]) }} to={{ parts.ns(t.injection[1]) }}
meas tran vb_low min v(VB) from={{ parts.ns(t.injection[0]) }} to={{ parts.ns(t.injection[1]) }}
let vb_injection_mv = 1e3 * max(abs(vb_high - vb_reset), abs(vb_low - vb_reset))
print vb_injection_mv
.endc
.end
