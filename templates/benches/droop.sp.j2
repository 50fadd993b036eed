{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} hold droop, H and R held {{ parts.number((t.droop[1] - t.droop[0]) / 1000) }} us in the measured pulse with the divider at 0 V
* time step at most {{ parts.number(t.step) }} ns around each pulse up to the hold and from R fall after it, at most {{ parts.number(t.held_schedule.coarse_step) }} ns in the tracks and the hold, over {{ parts.number(t.held_end) }} ns, about {{ t.held_schedule.points }} points

{{ parts.block(chip.actuator_max, t.held) }}

.control
{{ parts.stepped(t.held_schedule) | trim }}

* DROOP OF EITHER OUTPUT
meas tran voutp_start find v(VOUTP) at={{ parts.ns(t.droop[0]) }}
meas tran voutp_end find v(VOUTP) at={{ parts.ns(t.droop[1]) }}
meas tran voutn_start find v(VOUTN) at={{ parts.ns(t.droop[0]) }}
meas tran voutn_end find v(VOUTN) at={{ parts.ns(t.droop[1]) }}
let droop_mv = 1e3 * max(abs(voutp_end - voutp_start), abs(voutn_end - voutn_start))
print droop_mv
.endc
.end
