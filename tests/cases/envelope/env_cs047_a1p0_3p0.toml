# Envelope chip of cs 47 pF and actuator 1 to 3 pF
name = "env_cs047_a1p0_3p0"
vin = 3.3             # V
cs = 47.0             # pF
actuator_min = 1.0    # pF
actuator_max = 3.0    # pF
pulse = 250.0         # ns
rate = 50.0           # kHz
vbuf = 5.0            # V
load = 1.0            # pF
