{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} quiescent current from VBUF and VIN, late in the track before the measured pulse
* time step at most {{ '%g' % t.step }} ns over {{ '%g' % t.end }} ns, about {{ t.points }} points

{{ parts.block(chip.actuator_mid, t.pulses) }}

.control
tran {{ parts.ns(t.step) }} {{ parts.ns(t.end) }} 0 {{ parts.ns(t.step) }}
meas tran i_vbuf avg i(vbuf) from={{ parts.ns(t.quiescent[0]) }} to={{ parts.ns(t.quiescent[1]) }}
meas tran i_vin avg i(vin) from={{ parts.ns(t.quiescent[0]) }} to={{ parts.ns(t.quiescent[1]) }}
let iq_ua = -1e6 * (i_vbuf + i_vin)
print iq_ua
.endc
.end
