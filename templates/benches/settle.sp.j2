{%- import "benches/parts.j2" as parts with context -%}
* {{ top }} settling after H falls, the actuator stepped across its range during the measured reset, both directions
* time step at most {{ '%g' % t.step }} ns around each pulse, at most {{ '%g' % t.settled.coarse_step }} ns in the tracks, over {{ '%g' % t.settled.end }} ns, about {{ t.settled.points }} points in each of two runs

{{ parts.block(chip.actuator_min, t.pulses) }}

* ACTUATOR STEP
* The step capacitor joins VB or is shorted to ground, so it always connects at the 0 V it holds.
.param before=0 after=1
cstep STEP 0 {{ parts.pf(chip.actuator_max - chip.actuator_min) }}
sjoin VB STEP JOIN 0 actuator_switch
sshort STEP 0 SHORT 0 actuator_switch
vjoin JOIN 0 PWL(0 {before} {{ parts.ns(t.switch_at) }} {before} {{ parts.ns(t.switch_at + t.edge) }} {after})
vshort SHORT 0 PWL(0 {1-before} {{ parts.ns(t.switch_at) }} {1-before} {{ parts.ns(t.switch_at + t.edge) }} {1-after})
* An off switch leaks V_B / roff from VB, so roff must keep that far under a microvolt over the track.
.model actuator_switch sw vt=0.5 vh=0 ron=1 roff=1e16

.control
echo "h_fall {{ '%.9g' % (1e-9 * t.measured.h_fall) }}" > settle.txt
echo "sample_at {{ '%.9g' % (1e-9 * t.sample_at) }}" >> settle.txt
set wr_singlescale
set wr_vecnames

* ACTUATOR_MIN TO ACTUATOR_MAX
{{ parts.stepped(t.settled) | trim }}
let out = v(VOUTP) - v(VOUTN)
meas tran final_up find out at={{ parts.ns(t.sample_at) }}
wrdata settle_up.txt out

* ACTUATOR_MAX TO ACTUATOR_MIN
alterparam before=1
alterparam after=0
reset
{{ parts.stepped(t.settled) | trim }}
let out = v(VOUTP) - v(VOUTN)
meas tran final_down find out at={{ parts.ns(t.sample_at) }}
wrdata settle_down.txt out
.endc
.end
