* BEHAVIOURAL BLOCK
* The OSDI library is loaded before the netlist is read, which a pre_osdi command does from the
* first .control section.
.param vdd={{ '%g' % chip.vbuf }}
.control
pre_osdi {{ osdi }}
.endc
.include {{ parameters }}
.subckt {{ top }} {{ ports | map(attribute='name') | join(' ') }}
ndivider {{ ports | map(attribute='name') | join(' ') }} {{ top }}_{{ corner }}
.ends {{ top }}
