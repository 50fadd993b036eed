{#- Magic batch script of the DACEA block; the plan comes from islotune/layout.py -#}
# {{ top }}, DACEA position read-out of chip {{ chip.name }} ({{ plan.width }} x {{ plan.height }} um)
drc off
crashbackups stop

# A Tcl error skips the GDS, so that the build stops on a missing file rather than a partial block.
if {[catch {
load {{ top }} -silent
box values 0 0 0 0

# DEVICES
{%- for device in plan.devices %}
{%- if device.kind == "mos" %}
{%- set size = d[device.name] %}
set cell [magic::gencell_makecell sky130::sky130_fd_pr__{{ size.model }} w {{ "%.3f"|format(size.w / size.nf) }} l {{ size.l }} nf {{ size.nf }} m 1{% for key, value in device.extra.items() %} {{ key }} {{ value }}{% endfor %}]
{%- elif device.kind == "cap" %}
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w {{ c[device.name].w }} l {{ c[device.name].l }}]
{%- else %}
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w {{ r[device.name].w }} l {{ r[device.name].l }} nx {{ r[device.name].segments|length }}{% for key, value in device.extra.items() %} {{ key }} {{ value }}{% endfor %}]
{%- endif %}
box values 0 0 0 0
getcell $cell {{ device.orient }} child 0 0 parent {{ device.x }}um {{ device.y }}um
identify X{{ device.name }}
{%- endfor %}

# RINGS AND WIRES
{%- for shape in plan.paint %}
box values {% for value in shape.box %}{{ value }}um {% endfor %}
paint {{ shape.layer }}
{%- endfor %}

# VIAS
{%- for via in plan.vias %}
box values {% for value in via.box %}{{ value }}um {% endfor %}
sky130::{{ via.kind }}_draw
{%- endfor %}

# PORTS
{%- for label in plan.labels %}
{%- set port = ports|selectattr("name", "equalto", label.net)|first %}
box values {% for value in label.box %}{{ value }}um {% endfor %}
label {{ label.net }} c {{ label.layer }}
port make
port class {{ port.magic_class }}
port use {{ port.lef_use|lower }}
{%- endfor %}

select top cell
gds write {{ top }}.gds
lef write {{ top }}.lef
} problem]} {
    puts stderr "{{ top }}: $problem"
}
quit -noprompt
