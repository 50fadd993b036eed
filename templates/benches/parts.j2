{#- Times to the femtosecond. %g kept six digits, which moved an edge by up to 0.05 ns past 10 us and 0.5 ns past 100 us. -#}
{%- macro number(value) %}{{ '%.12g' % value }}{% endmacro -%}

{%- macro ns(value) %}{{ number(value) }}n{% endmacro -%}

{%- macro pf(value) %}{{ '%g' % value }}p{% endmacro -%}

{%- macro pwl(pulses, rise, fall) -%}
PWL(0 0{% for pulse in pulses %} {{ ns(pulse[rise]) }} 0 {{ ns(pulse[rise] + t.edge) }} {vdd} {{ ns(pulse[fall]) }} {vdd} {{ ns(pulse[fall] + t.edge) }} 0{% endfor %})
{%- endmacro -%}

{%- macro block(actuator, pulses) -%}
* Gear integration: the trapezoidal rule stops with "timestep too small" at the first R edge on some
* extracted blocks at ss 125 C, where the reset switches pull the charged C_S to VSS through the
* extracted VSS network (the droop bench of env_cs100_a1p0_2p0, the static, reset and settle benches of
* cs47 after its contact columns were made odd).
.option method=gear

* KLU solves the extracted block's RC network about three times faster than ngspice's default sparse
* solver, with the same iterations, time points and figures (static bench of ref, tt, commit 220723b).
.option klu

* BLOCK AND DIVIDER
.param actuator={{ pf(actuator) }}
xdut {{ bench_nets|join(' ') }} {{ top }}
cs VA VB {{ pf(chip.cs) }}
cact VB 0 {actuator}

* SUPPLIES
vbuf VBUF 0 {vdd}
vin VIN 0 {{ '%g' % chip.vin }}

* CONTROLS
vh H 0 {{ pwl(pulses, "h_rise", "h_fall") }}
vd D 0 {{ pwl(pulses, "d_rise", "d_fall") }}
vr R 0 {{ pwl(pulses, "r_rise", "r_fall") }}
{%- endmacro -%}

{#- A transient with a 1 ns step limit around each pulse and reading and ngspice's run/50 limit between them -#}
{%- macro stepped(schedule) -%}
{%- for segment in schedule.segments[1:] %}
stop when time = {{ ns(segment.start) }}
{%- endfor %}
{{ 'unset' if schedule.segments[0].fine else 'set' }} nostepsizelimit
tran {{ ns(t.step) }} {{ ns(schedule.end) }}
{%- for segment in schedule.segments[1:] %}
{{ 'unset' if segment.fine else 'set' }} nostepsizelimit
resume
{%- endfor %}
{%- endmacro -%}


{#- Step capacitors that join VB one after another as the level of node STAIRS passes theirs -#}
{%- macro stairs(levels, sizes, roff) -%}
.model actuator_switch sw vt=0 vh=0 ron=1 roff={{ roff }}
vstairs STAIRS 0 PWL({% for time, level in levels %}{{ ' ' if not loop.first }}{{ ns(time) }} {{ level }}{% endfor %})
{%- for size in sizes %}
vlevel{{ loop.index }} LEVEL{{ loop.index }} 0 {{ loop.index - 0.5 }}
cstep{{ loop.index }} STEP{{ loop.index }} 0 {{ '%.9g' % size }}p
sjoin{{ loop.index }} VB STEP{{ loop.index }} STAIRS LEVEL{{ loop.index }} actuator_switch
sshort{{ loop.index }} STEP{{ loop.index }} 0 LEVEL{{ loop.index }} STAIRS actuator_switch
{%- endfor %}
{%- endmacro -%}
