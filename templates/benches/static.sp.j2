{%- import "benches/parts.j2" as parts with context -%}
{%- set points = actuators -%}
* {{ top }} static transfer, VOUTP - VOUTN at {{ points | length }} actuator values from actuator_min to actuator_max
* time step at most {{ '%g' % t.step }} ns around each pulse, at most {{ '%g' % t.tracked.coarse_step }} ns in the tracks, over {{ '%g' % t.tracked.end }} ns, about {{ t.tracked.points }} points in each of {{ points | length }} runs

{{ parts.block(points[0], t.pulses) }}

.control
* The post script fits the points against equation (1), so the deck writes only what it simulated.
echo "vin {{ '%g' % chip.vin }}" > static.txt
echo "cs {{ '%.9g' % (1e-12 * chip.cs) }}" >> static.txt
echo "count {{ points | length }}" >> static.txt
{%- for actuator in points %}

* POINT {{ loop.index }}, {{ '%.6g' % actuator }} pF
alterparam actuator={{ '%.9g' % actuator }}p
reset
{{ parts.stepped(t.tracked) | trim }}
let out = v(VOUTP) - v(VOUTN)
let divider = v(VA) - v(VB)
meas tran out{{ loop.index }} find out at={{ parts.ns(t.sample_at) }}
meas tran divider{{ loop.index }} find divider at={{ parts.ns(t.sample_at) }}
echo "point {{ '%.9g' % (1e-12 * actuator) }} $&out{{ loop.index }} $&divider{{ loop.index }}" >> static.txt
{%- endfor %}
.endc
.end
