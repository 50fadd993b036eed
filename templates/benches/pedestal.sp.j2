{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} hold pedestal, largest step of VOUTP - VOUTN from its tracked value over the hold at actuator_max
* time step at most {{ '%g' % t.step }} ns around each pulse, at most {{ '%g' % t.whole.coarse_step }} ns in the tracks, over {{ '%g' % t.whole.end }} ns, about {{ t.whole.points }} points

{{ parts.block(chip.actuator_max, t.pulses) }}

.control
{{ parts.stepped(t.whole) | trim }}

* DIFFERENTIAL STEP
* The step is taken at its worst over the whole hold, not at one instant: each follower drags its
* bootstrapped gate for about 100 ns after H rises, and the reset and the recharge feed through
* the off switches, so the difference moves by several times its value before R falls.
let out = v(VOUTP) - v(VOUTN)
meas tran out_tracked find out at={{ parts.ns(t.pedestal[0]) }}
let step = out - out_tracked
meas tran step_high max step from={{ parts.ns(t.pedestal[0]) }} to={{ parts.ns(t.pedestal[1]) }}
meas tran step_low min step from={{ parts.ns(t.pedestal[0]) }} to={{ parts.ns(t.pedestal[1]) }}
let pedestal_mv = 1e3 * max(abs(step_high), abs(step_low))
print pedestal_mv

* EACH BRANCH ALONE
{%- for branch in ("VOUTP", "VOUTN") %}
{%- set name = branch | lower %}
meas tran {{ name }}_tracked find v({{ branch }}) at={{ parts.ns(t.pedestal[0]) }}
let {{ name }}_step = v({{ branch }}) - {{ name }}_tracked
meas tran {{ name }}_high max {{ name }}_step from={{ parts.ns(t.pedestal[0]) }} to={{ parts.ns(t.pedestal[1]) }}
meas tran {{ name }}_low min {{ name }}_step from={{ parts.ns(t.pedestal[0]) }} to={{ parts.ns(t.pedestal[1]) }}
{%- endfor %}
let branch_step_mv = 1e3 * max(max(abs(voutp_high), abs(voutp_low)), max(abs(voutn_high), abs(voutn_low)))
print branch_step_mv
.endc
.end
