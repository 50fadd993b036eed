# Reference chip at a pulse of 100 ns
name = "env_ref_p0100_r050"
vin = 3.3             # V
cs = 100.0            # pF
actuator_min = 0.5    # pF
actuator_max = 4.0    # pF
pulse = 100.0         # ns
rate = 50.0           # kHz
vbuf = 5.0            # V
load = 1.0            # pF
