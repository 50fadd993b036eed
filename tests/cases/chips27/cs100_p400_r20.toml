name = "cs100_p400_r20"
vin = 3.3             # V
cs = 100.0            # pF
actuator_min = 0.5    # pF
actuator_max = 4.0    # pF
pulse = 400.0         # ns
rate = 20.0           # kHz
vbuf = 5.0            # V
load = 1.0            # pF
