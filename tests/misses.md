# Listed misses

Test cases that fail and are kept, each marked xfail(strict=True) so that CI still runs them and notices when one starts to pass. A figure in a row is that of the named test on the commit that added the row.

| Test | Why it fails |
|---|---|
| tests/test_agreement.py::test_predicted_excursion_within_a_factor_of_two_at_the_charge_corner[ref] | Sizing step 2 puts half of the channel charge of M2 and M3 on the VA node when R falls and predicts a 228 mV swing of VB at ff 125 C for the reference chip. The reset bench on the schematic at that corner swings 94 mV (ratio 2.4). With R's 1 ns edge much of the channel charge leaves through the source to VSS while the switch still conducts, which the half split does not model. For the second chip the same model reads 83 mV against 49 mV (ratio 1.7) and passes. |
| tests/test_devices.py::test_channel_charge_matches_the_charge_through_the_gate | Tables.channel_charge is documented with the overlap charge included, but islotune/devices.py fills it from the model's qg, which holds the intrinsic gate charge only (the gate_cap table, the model's cgg, is its derivative and has no overlap either). The charge integrated through the gate source while the gate ramps is 10.27 fC/um2 for the nfet (ff_cold, L = 0.5 um, V_GS = 3.3 V, V_SB = 1.2 V) against 5.87 in the table, and 5.50 fC/um2 for the pfet (ss_hot, L = 1 um, V_GS = 2.6 V, V_SB = 0.6 V) against 4.45. The gap is the overlap capacitance of a 10 um device times V_GS, about 6.7 fF for the nfet and 4.0 fF for the pfet. Sizing steps 2 and 5 read this table for the charge that M3 and M5 inject. |
| tests/test_agreement.py::test_predicted_reset_residual_bounds_the_bench_within_a_factor_of_2_5[cs47] | Sizing step 2 starts the slow reset mode at V_IN C_max / (2 (C_S + C_max)), 67 mV for the second chip, and predicts 0.333 mV at ss 125 C. The reset bench reads 0.130 mV (ratio 2.57). Read 2 ns into the reset, VB is already at -11 mV and then decays with a 30 ns time constant, against 33 ns predicted. With M3 3.8 times as resistive as M2, the actuator's charge leaves mostly through C_S and M2 while both nodes fall, which empties C_S of most of its difference before the slow mode starts. The equal-switch start of the step does not model that, so it reads high. The reference chip, with R_on3 / R_on2 = 1.7, reads 0.333 mV against 0.176 mV (ratio 1.9) and passes. |
| tests/test_sizing.py::test_transmission_gate_matches_a_direct_operating_point[5.0] | Step 4 takes M1's R_on W from the device tables, measured on 10 um devices with 50 mV across. At 5.0 V and ss 125 C, on the 6.28 um gate that step 4 now draws for the 4.5 V supply, the tables give 1018 ohm against 948 ohm from an ngspice operating point of both halves with VA 50 mV under VIN (7.4% high, over the 3% window). On the earlier 3.89 um gate it read 4.7% high, and 1.1% on a 2.08 um gate. The nfet half, at V_GS = 1.7 V near its threshold with 3.3 V of source bias, sets the error through the table's interpolation and its 50 mV drop. At 4.5 V, where the pfet half carries the recharge and which sets the width, the case [4.5] agrees within 3% and passes. |
| tests/test_parasitics.py::test_equation_2_offset_agrees_with_the_static_divider_intercept | Equation (2) gives 0.599 mV for the extracted reference block, and the static bench's divider intercept on it is 1.214 mV, a share of 0.494 against the lower bound of 0.5. Before the contact columns of M2 and M3 were made odd, M3's drains met VB through 90 ohm and the intercept was 1.186 mV (share 0.503). With 12 ohm there, the part of the intercept beyond equation (2), which holds M3's channel charge on VB when R falls, reads 0.615 mV against 0.590 mV, and 0.519 mV on the schematic. Offset and injection together still come within 0.922 of the intercept, inside the test's second window. |
| tests/test_benches.py::test_droop_is_read_at_its_worst_instant_over_the_hold | The droop bench reads each output's change at the end of the 20 us hold against its start, not the largest change at any instant inside it. The two are the same while the drift is monotonic, as a leak that charges each hold node one way makes it, but no run has held the waves to that. A reading at the worst instant needs points all through the hold, and only the 1 ns step limit of the pulses or ngspice's run/50 are available in one transient: 1 ns over 20 us is the 22589 points that the faster benches removed, and run/50 would put about 22 points in the window, under the window test's least step of a fiftieth of it. |
