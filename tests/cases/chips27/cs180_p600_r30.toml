name = "cs180_p600_r30"
vin = 3.3             # V
cs = 180.0            # pF
actuator_min = 0.6    # pF
actuator_max = 3.3    # pF
pulse = 600.0         # ns
rate = 30.0           # kHz
vbuf = 5.0            # V
load = 1.0            # pF
