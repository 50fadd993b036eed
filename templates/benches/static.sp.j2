{%- import "benches/parts.j2" as parts with context -%}
{%- set stairs = t.static -%}
* {{ top }} static transfer, VOUTP - VOUTN at {{ stairs.actuators | length }} actuator values from actuator_min to actuator_max in one transient
* time step at most {{ parts.number(t.step) }} ns around each pulse and before each sampling instant, at most {{ parts.number(stairs.schedule.coarse_step) }} ns elsewhere in the tracks, over {{ parts.number(stairs.schedule.end) }} ns, about {{ stairs.schedule.points }} points

{{ parts.block(stairs.actuators[0], stairs.pulses) }}

* ACTUATOR STEPS
* Each step capacitor is shorted to ground until it joins VB in the track after a sampling instant.
* Joined at 0 V, it leaves the charge of the VB node as it was, so VB and the hold node move near the
* divider's value at the next actuator value before the next pulse resets VA and VB. An open join
* leaks V_B / roff from VB, so roff must keep that far under a microvolt over the whole run.
{{ parts.stairs(stairs.levels, stairs.steps, '1e16') }}

.control
* The post script fits the points against equation (1), so the deck writes only what it simulated.
echo "vin {{ '%g' % chip.vin }}" > static.txt
echo "cs {{ '%.9g' % (1e-12 * chip.cs) }}" >> static.txt
echo "count {{ stairs.actuators | length }}" >> static.txt
{{ parts.stepped(stairs.schedule) | trim }}
let out = v(VOUTP) - v(VOUTN)
let divider = v(VA) - v(VB)
{%- for actuator in stairs.actuators %}
{%- set sample_at = stairs.samples[loop.index0] %}

* POINT {{ loop.index }}, {{ '%.6g' % actuator }} pF
meas tran out{{ loop.index }} find out at={{ parts.ns(sample_at) }}
meas tran divider{{ loop.index }} find divider at={{ parts.ns(sample_at) }}
echo "point {{ '%.9g' % (1e-12 * actuator) }} $&out{{ loop.index }} $&divider{{ loop.index }}" >> static.txt
{%- endfor %}
.endc
.end
