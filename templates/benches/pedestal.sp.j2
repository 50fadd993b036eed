{%- import "benches/parts.j2" as parts with context -%}
{%- set points = t.held_values -%}
* {{ top }} hold pedestal, largest step of VOUTP - VOUTN from its tracked value over the hold, at {{ points | length }} actuator values from actuator_min to actuator_max
* time step at most {{ parts.number(t.step) }} ns around each pulse, at most {{ parts.number(t.whole.coarse_step) }} ns in the tracks, over {{ parts.number(t.whole.end) }} ns, about {{ t.whole.points }} points in each of {{ points | length }} runs

{{ parts.block(points[0], t.pulses) }}

.control
* The post script takes the worst over the actuator values, so the deck writes each value's steps.
echo "count {{ points | length }}" > pedestal.txt
{%- for actuator in points %}
{%- set point = loop.index %}

* POINT {{ point }}, {{ '%.6g' % actuator }} pF
alterparam actuator={{ '%.9g' % actuator }}p
reset
{{ parts.stepped(t.whole) | trim }}
let out = v(VOUTP) - v(VOUTN)
{%- if loop.first %}

* DIFFERENTIAL STEP AND EACH BRANCH ALONE
* The step is taken at its worst over the whole hold, not at one instant: each follower drags its
* bootstrapped gate for about 100 ns after H rises, and the reset and the recharge feed through
* the off switches, so the difference moves by several times its value before R falls.
{%- endif %}
{%- for name, signal in (("out", "out"), ("voutp", "v(VOUTP)"), ("voutn", "v(VOUTN)")) %}
meas tran {{ name }}_tracked{{ point }} find {{ signal }} at={{ parts.ns(t.pedestal[0]) }}
let {{ name }}_step{{ point }} = {{ signal }} - {{ name }}_tracked{{ point }}
meas tran {{ name }}_high{{ point }} max {{ name }}_step{{ point }} from={{ parts.ns(t.pedestal[0]) }} to={{ parts.ns(t.pedestal[1]) }}
meas tran {{ name }}_low{{ point }} min {{ name }}_step{{ point }} from={{ parts.ns(t.pedestal[0]) }} to={{ parts.ns(t.pedestal[1]) }}
{%- endfor %}
echo "point {{ '%.9g' % (1e-12 * actuator) }} $&out_high{{ point }} $&out_low{{ point }} $&voutp_high{{ point }} $&voutp_low{{ point }} $&voutn_high{{ point }} $&voutn_low{{ point }}" >> pedestal.txt
{%- endfor %}
.endc
.end
