name = "cs68_p150_r150"
vin = 3.3             # V
cs = 68.0             # pF
actuator_min = 1.0    # pF
actuator_max = 3.0    # pF
pulse = 150.0         # ns
rate = 150.0          # kHz
vbuf = 5.0            # V
load = 1.0            # pF
