# Reference chip at a rate of 200 kHz
name = "env_ref_p0250_r200"
vin = 3.3             # V
cs = 100.0            # pF
actuator_min = 0.5    # pF
actuator_max = 4.0    # pF
pulse = 250.0         # ns
rate = 200.0          # kHz
vbuf = 5.0            # V
load = 1.0            # pF
