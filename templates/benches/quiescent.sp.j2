{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} quiescent current from VBUF and VIN, late in the track before the measured pulse
* time step at most {{ parts.number(t.step) }} ns around each pulse and over the window, at most {{ parts.number(t.late.coarse_step) }} ns elsewhere in the tracks, over {{ parts.number(t.late.end) }} ns, about {{ t.late.points }} points

{{ parts.block(chip.actuator_mid, t.pulses) }}

.control
{{ parts.stepped(t.late) | trim }}
meas tran i_vbuf avg i(vbuf) from={{ parts.ns(t.quiescent[0]) }} to={{ parts.ns(t.quiescent[1]) }}
meas tran i_vin avg i(vin) from={{ parts.ns(t.quiescent[0]) }} to={{ parts.ns(t.quiescent[1]) }}
let iq_ua = -1e6 * (i_vbuf + i_vin)
print iq_ua
.endc
.end
