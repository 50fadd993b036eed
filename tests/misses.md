# Listed misses

Test cases that fail and are kept, each marked xfail(strict=True) so that CI still runs them and notices when one starts to pass. A figure in a row is that of the named test on the commit that added the row.

| Test | Why it fails |
|---|---|
| tests/test_agreement.py::test_predicted_intercept_within_a_factor_of_two_of_the_static_intercept | Sizing step 2 puts half of M3's gate charge on VB when R falls. At tt on the schematic the static bench's intercept is 0.78 mV against 2.04 mV predicted (2.6 times), and the reset bench's excursion is about 0.4 of the predicted one. With R's 1 ns edge much of the channel charge leaves through the source to VSS while the switch still conducts, which the half split does not model. |
| tests/test_agreement.py::test_predicted_single_branch_step_within_a_factor_of_two_of_the_bench | Sizing step 5's single-branch model, half of M5's channel charge over C_H + C_gate, gives 4.55 mV at tt. Over the hold each output of the schematic moves 9.61 mV at tt (10.08 mV on the extracted block), rising for about 100 ns after H rises and again while VA and VB recharge (pedestal bench waves of commit 81b1431), so the model reads about half of the bench. The model has no term for either rise. |
| tests/test_layout.py::test_every_m3_and_m4_piece_of_the_drawn_block_meets_a_via | The m4 of the VB track from x = 23.16 to 28.98 um (y 20.8 to 26.16 um) has no via3, because islotune/layout.py keeps via3 off the whole length of M3's via2 array and no gap of 0.5 um is left for a patch. The piece floats (the extracted netlist ties it off through Rfloat0 with 0.70 fF to VB), the mirrored VA track has no such piece, and the m3 under it carries the reset current alone at twice the density that the track width was drawn for. |
| tests/test_agreement.py::test_predicted_gain_error_within_a_factor_of_two_of_the_static_bench | Sizing step 8 predicts the follower's gain error alone, -1.01% at tt. The static bench on the schematic at tt reads -0.38% against equation (1), because its own VA - VB rises 0.54% faster than equation (1) (slope 1.0054) while the followers lose 0.91% (slope of VOUTP - VOUTN against VA - VB 0.9909). The divider term is not modelled. The follower term alone is held within 0.8 to 1.25 by test_predicted_gain_error_within_a_quarter_of_the_follower_slope. |
| tests/test_agreement.py::test_predicted_excursion_within_a_factor_of_two_at_the_charge_corner | Sizing step 2 puts half of the channel charge of M2 and M3 on the VA node when R falls and predicts a 595 mV swing of VB at ff 125 C. The reset bench on the schematic at that corner swings 249 mV (ratio 2.4), for the same reason as the intercept miss above. |
| tests/test_agreement.py::test_predicted_droop_within_a_factor_of_two_of_the_bench | Sizing step 5 counts the junction leakage of the hold switch's gate-side diffusion and ngspice's gmin across it, 1.86 pA, and predicts 0.348 mV. The droop bench on the schematic at tt reads 0.70 mV, about 3.7 pA on the 106.6 fF node. With gmin lowered tenfold the bench reads 0.38 mV, so about 1.7 pA is gmin as modelled and about 2 pA is a current that the step does not model. Its path was not traced. |
| tests/test_devices.py::test_channel_charge_matches_the_charge_through_the_gate | Tables.channel_charge is documented with the overlap charge included, but islotune/devices.py fills it from the model's qg, which holds the intrinsic gate charge only (the gate_cap table, the model's cgg, is its derivative and has no overlap either). The charge integrated through the gate source while the gate ramps is 10.27 fC/um2 for the nfet (ff_cold, L = 0.5 um, V_GS = 3.3 V, V_SB = 1.2 V) against 5.87 in the table, and 5.50 fC/um2 for the pfet (ss_hot, L = 1 um, V_GS = 2.6 V, V_SB = 0.6 V) against 4.45. The gap is the overlap capacitance of a 10 um device times V_GS, about 6.7 fF for the nfet and 4.0 fF for the pfet. Sizing steps 2 and 5 read this table for the charge that M3 and M5 inject. |
