{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} output offset (VOUTP - VOUTN) - (VA - VB) at mid-range, late in the track before the measured pulse
* time step at most {{ parts.number(t.step) }} ns around each pulse and over the window, at most {{ parts.number(t.late.coarse_step) }} ns elsewhere in the tracks, over {{ parts.number(t.late.end) }} ns, about {{ t.late.points }} points

{{ parts.block(chip.actuator_mid, t.pulses) }}

.control
{{ parts.stepped(t.late) | trim }}
let out = v(VOUTP) - v(VOUTN)
let divider = v(VA) - v(VB)
meas tran out_late avg out from={{ parts.ns(t.offset[0]) }} to={{ parts.ns(t.offset[1]) }}
meas tran divider_late avg divider from={{ parts.ns(t.offset[0]) }} to={{ parts.ns(t.offset[1]) }}
let offset_mv = 1e3 * (out_late - divider_late)
print offset_mv
.endc
.end
