{%- import "benches/parts.j2" as parts with context -%}
{%- set run = t.settle -%}
* {{ top }} settling after H falls, the actuator stepped up across its range during one measured reset and down during the next
* time step at most {{ parts.number(t.step) }} ns around each pulse and before the last sampling instant, at most {{ parts.number(run.schedule.coarse_step) }} ns elsewhere in the tracks, over {{ parts.number(run.schedule.end) }} ns, about {{ run.schedule.points }} points

{{ parts.block(chip.actuator_min, run.pulses) }}

* ACTUATOR STEP
* The step capacitor joins VB in the middle of the first measured reset and leaves it, shorted to
* ground, in the middle of the second, so it always moves at the 0 V it holds. An open switch leaks
* V_B / roff from VB, so roff must keep that far under a microvolt over the track.
{{ parts.stairs(run.levels, run.steps, '1e16') }}

.control
{%- for direction in ("up", "down") %}
echo "h_fall_{{ direction }} {{ '%.12g' % (1e-9 * run.measured[loop.index0].h_fall) }}" {{ '>' if loop.first else '>>' }} settle.txt
echo "sample_at_{{ direction }} {{ '%.12g' % (1e-9 * run.samples[loop.index0]) }}" >> settle.txt
{%- endfor %}
set wr_singlescale
set wr_vecnames
{{ parts.stepped(run.schedule) | trim }}
let out = v(VOUTP) - v(VOUTN)
meas tran final_up find out at={{ parts.ns(run.samples[0]) }}
meas tran final_down find out at={{ parts.ns(run.samples[1]) }}
wrdata settle_wave.txt out
.endc
.end
