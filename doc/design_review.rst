Design review cases
===================

Cases from the second review of the plan that held when simulated. Each names the run that showed it and what now keeps it closed.

Reset bench at the top of the actuator range
--------------------------------------------

The residual on VB starts from V_IN C / (2 (C_S + C)), so it is about 7.7 times larger at 4 pF than at 0.5 pF, while the injection after R falls is largest at the bottom of the range. A reset bench that names no actuator value can pass the 1 mV row at 0.5 pF and miss it at 4 pF.

We ran the reset deck of the reference chip on the schematic at ss and 125 C, once at each end of the range (ngspice 45, combined sky130 models). VB read 0.195 mV 1 ns before R began to fall at 4 pF and 0.028 mV at 0.5 pF, so the end of the range changes the figure sevenfold.

The reset bench now holds C at actuator_max in every pulse, warm-up pulses included, for vb_residual_mv, and prints vb_injection_mv from a second run of the same deck at actuator_min. tests/test_benches.py holds the rendered deck to both values, and the reset row of signoff/dacea.limits.toml reads the actuator_max figure at all five corners.
