# Envelope chip of cs 100 pF and actuator 0.5 to 2 pF
name = "env_cs100_a0p5_2p0"
vin = 3.3             # V
cs = 100.0            # pF
actuator_min = 0.5    # pF
actuator_max = 2.0    # pF
pulse = 250.0         # ns
rate = 50.0           # kHz
vbuf = 5.0            # V
load = 1.0            # pF
