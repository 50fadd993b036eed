# Factor-of-2 run of the test repairs

This is the record of the run that the acceptance of the test repairs asks for: a change planted
in a copy of the package, one at a time, and the tests run on the copy. It was run on commit 12139b0
by a scratch script that is not in the repository. For each change, the script copied the working
tree without `.git` and `build`, replaced one exact text in one file of `islotune/` (it refused a
text found other than once), and ran

    python3 -m pytest -q -x tests/test_sizing.py tests/test_equations.py tests/test_devices.py \
        tests/test_agreement.py tests/test_measure.py tests/test_chip.py

with `PYTHONPATH` on the copy. Each of the 76 changes failed at least one test. Because `-x` stops
at the first failure, the table names the first test that failed, in the order of the files above,
and not every test that would fail. The other test files (benches, layout, parasitics, rings) were
not run on the copies.

A change to a table kind multiplies what the `Tables` query returns, and so stands for a table
file of doubled values. A change to the code that measures the tables was not tried, because the
tests compare the committed table file and no test measures the tables again.

A first run of the same script on commit 2922dd2, with 62 of the changes and the first four test
files, missed three: the settling at a tenth of the current (read at a twentieth), the single-branch
step taken at the corner of least charge, and the hold capacitor's rule named by the least need.
Commit 12139b0 added a test for each (row T8 of the review table).

| # | File | Planted change | First failing test |
|---|---|---|---|
| 1 | sizing.py | gain error doubled | `tests/test_sizing.py::test_quiescent_current_and_gain_by_hand` |
| 2 | sizing.py | gain error halved | `tests/test_sizing.py::test_quiescent_current_and_gain_by_hand` |
| 3 | sizing.py | gain error of the other sign | `tests/test_sizing.py::test_quiescent_current_and_gain_by_hand` |
| 4 | sizing.py | reset residual doubled | `tests/test_sizing.py::test_reset_switch_hand_calculation` |
| 5 | sizing.py | reset residual halved | `tests/test_sizing.py::test_reset_predictions_by_hand` |
| 6 | sizing.py | q3 doubled | `tests/test_sizing.py::test_m3_channel_charge_matches_a_direct_operating_point` |
| 7 | sizing.py | q3 halved | `tests/test_sizing.py::test_m3_channel_charge_matches_a_direct_operating_point` |
| 8 | sizing.py | injection offset doubled | `tests/test_sizing.py::test_reset_predictions_by_hand` |
| 9 | sizing.py | VA excursion doubled | `tests/test_sizing.py::test_reset_predictions_by_hand` |
| 10 | sizing.py | M3 drain capacitance doubled | `tests/test_sizing.py::test_reset_predictions_by_hand` |
| 11 | sizing.py | intercept doubled | `tests/test_sizing.py::test_intercept_prediction_by_hand` |
| 12 | sizing.py | reported drift doubled | `tests/test_sizing.py::test_track_drift_takes_the_shortest_length_then_the_least_ratio` |
| 13 | sizing.py | reported drift halved | `tests/test_sizing.py::test_track_drift_pair_by_hand` |
| 14 | sizing.py | recharge residual doubled at every corner | `tests/test_agreement.py::test_predicted_recharge_within_a_factor_of_two_of_the_extracted_bench` |
| 15 | sizing.py | recharge residual at tt doubled | `tests/test_agreement.py::test_predicted_recharge_within_a_factor_of_two_of_the_extracted_bench` |
| 16 | sizing.py | settling doubled | `tests/test_sizing.py::test_settling_is_predicted_at_the_least_corner_current_in_both_orders[spread0]` |
| 17 | sizing.py | settling halved | `tests/test_sizing.py::test_settling_is_predicted_at_the_least_corner_current_in_both_orders[spread0]` |
| 18 | sizing.py | settling at a tenth read at a twentieth of the current | `tests/test_sizing.py::test_settling_is_predicted_at_the_least_corner_current_in_both_orders[spread0]` |
| 19 | sizing.py | pedestal doubled | `tests/test_sizing.py::test_pedestal_is_taken_at_the_corner_of_most_charge_in_both_orders[factors0]` |
| 20 | sizing.py | pedestal halved | `tests/test_sizing.py::test_pedestal_is_taken_at_the_corner_of_most_charge_in_both_orders[factors0]` |
| 21 | sizing.py | single-branch step doubled | `tests/test_sizing.py::test_hold_meets_droop_and_pedestal_with_margin` |
| 22 | sizing.py | single-branch step at tt doubled | `tests/test_sizing.py::test_hold_figures_by_hand` |
| 23 | sizing.py | droop doubled | `tests/test_sizing.py::test_hold_meets_droop_and_pedestal_with_margin` |
| 24 | sizing.py | droop halved | `tests/test_sizing.py::test_hold_figures_by_hand` |
| 25 | sizing.py | quiescent current doubled | `tests/test_sizing.py::test_quiescent_current_and_gain_by_hand` |
| 26 | sizing.py | follower share of the quiescent current doubled | `tests/test_sizing.py::test_quiescent_current_and_gain_by_hand` |
| 27 | sizing.py | bias current spread doubled | `tests/test_sizing.py::test_bias_branch_gives_the_follower_current_at_typical` |
| 28 | sizing.py | D inverter width doubled | `tests/test_sizing.py::test_inverter_width_by_hand_when_it_is_above_the_minimum` |
| 29 | sizing.py | transmission gate R_on W from the nfet alone | `tests/test_sizing.py::test_transmission_gate_takes_both_halves_at_the_slowest_corner` |
| 30 | sizing.py | off current in the drift rule doubled | `tests/test_sizing.py::test_track_drift_takes_the_shortest_length_then_the_least_ratio` |
| 31 | sizing.py | hold junction leakage doubled | `tests/test_sizing.py::test_hold_figures_by_hand` |
| 32 | sizing.py | settling at the greatest corner current | `tests/test_sizing.py::test_settling_is_predicted_at_the_least_corner_current_in_both_orders[spread0]` |
| 33 | sizing.py | reset R_on W at the fastest corner | `tests/test_sizing.py::test_reset_switch_hand_calculation` |
| 34 | sizing.py | reset channel charge at the corner of least charge | `tests/test_sizing.py::test_reset_predictions_by_hand` |
| 35 | sizing.py | off current at the least leaky corner | `tests/test_sizing.py::test_track_drift_takes_the_shortest_length_then_the_least_ratio` |
| 36 | sizing.py | recharge residual at the corner of least residual | `tests/test_sizing.py::test_recharge_residual_is_taken_at_the_corner_of_most_resistance_in_both_orders[factors0]` |
| 37 | sizing.py | recharge R_on W at the fastest corner | `tests/test_sizing.py::test_transmission_gate_takes_both_halves_at_the_slowest_corner` |
| 38 | sizing.py | inverter nfet R_on W at the fastest corner | `tests/test_sizing.py::test_inverter_width_by_hand_when_it_is_above_the_minimum` |
| 39 | sizing.py | hold leakage at the least leaky corner | `tests/test_sizing.py::test_hold_names_the_rule_that_sets_the_capacitor[300.0-1.0-droop]` |
| 40 | sizing.py | pedestal at the corner of least charge | `tests/test_sizing.py::test_pedestal_is_taken_at_the_corner_of_most_charge_in_both_orders[factors0]` |
| 41 | sizing.py | single-branch step at the corner of least charge | `tests/test_sizing.py::test_single_branch_step_is_taken_at_the_corner_of_most_charge_in_both_orders[factors0]` |
| 42 | sizing.py | hold R_on at the fastest corner | `tests/test_sizing.py::test_hold_fails_when_no_switch_settles_its_gate` |
| 43 | sizing.py | follower gm/I at its best corner | `tests/test_sizing.py::test_quiescent_current_and_gain_by_hand` |
| 44 | sizing.py | headroom at the corner of most room | `tests/test_sizing.py::test_follower_headroom_takes_the_corner_of_least_room_in_both_orders[vsg0]` |
| 45 | sizing.py | current source V_dsat at its least corner | `tests/test_agreement.py::test_predicted_droop_within_a_factor_of_two_of_the_bench` |
| 46 | sizing.py | hold capacitor rule named by the least need | `tests/test_sizing.py::test_hold_names_the_rule_that_sets_the_capacitor[1.0-1.0-single step]` |
| 47 | sizing.py | reset lengths tried from the longest | `tests/test_sizing.py::test_track_drift_takes_the_shortest_length_then_the_least_ratio` |
| 48 | sizing.py | W2 / W3 tried from the greatest | `tests/test_sizing.py::test_track_drift_takes_the_shortest_length_then_the_least_ratio` |
| 49 | sizing.py | hold widths tried from the widest | `tests/test_sizing.py::test_hold_takes_the_narrowest_width_that_settles[tuple]` |
| 50 | sizing.py | follower density the least that passes, not the greatest | `tests/test_sizing.py::test_hold_names_the_rule_that_sets_the_capacitor[1.0-1.0-single step]` |
| 51 | devices.py | table R_on W doubled | `tests/test_sizing.py::test_track_drift_takes_the_shortest_length_then_the_least_ratio` |
| 52 | devices.py | table off current doubled | `tests/test_sizing.py::test_track_drift_takes_the_shortest_length_then_the_least_ratio` |
| 53 | devices.py | table junction figures doubled | `tests/test_devices.py::test_junction_matches_a_direct_run[nfet-ss_hot-2.25]` |
| 54 | devices.py | table channel charge doubled | `tests/test_sizing.py::test_m3_channel_charge_matches_a_direct_operating_point` |
| 55 | devices.py | table gate capacitance doubled | `tests/test_devices.py::test_gate_cap_matches_the_model_cgg[nfet-ff_cold-0.5-3.3-1.2]` |
| 56 | devices.py | table nfet V_th doubled | `tests/test_devices.py::test_nfet_vth_matches_a_direct_operating_point` |
| 57 | devices.py | table sheet resistance doubled | `tests/test_devices.py::test_res_sheet_matches_a_direct_operating_point` |
| 58 | devices.py | table MIM densities doubled | `tests/test_devices.py::test_mim_density_predicts_plates_of_other_sizes` |
| 59 | measure.py | post script gain error doubled | `tests/test_agreement.py::test_predicted_gain_error_within_a_factor_of_two_of_the_static_bench` |
| 60 | measure.py | post script gain error of the other sign | `tests/test_measure.py::test_straight_line_of_slope_0_98_gives_minus_2_percent` |
| 61 | measure.py | post script nonlinearity doubled | `tests/test_measure.py::test_bow_gives_its_nonlinearity` |
| 62 | measure.py | post script output intercept doubled | `tests/test_agreement.py::test_predicted_intercept_within_a_factor_of_two_of_the_static_intercept` |
| 63 | measure.py | post script divider intercept doubled | `tests/test_measure.py::test_straight_line_of_slope_0_98_gives_minus_2_percent` |
| 64 | measure.py | settling read at the first exit from the band | `tests/test_agreement.py::test_predicted_settling_bounds_the_bench_within_a_factor_of_two` |
| 65 | measure.py | settling of the better direction printed | `tests/test_agreement.py::test_predicted_settling_bounds_the_bench_within_a_factor_of_two` |
| 66 | measure.py | settling band doubled | `tests/test_measure.py::test_settling_counts_the_last_exit_from_the_band` |
| 67 | measure.py | settling read at the sample after the crossing | `tests/test_measure.py::test_settling_counts_the_last_exit_from_the_band` |
| 68 | chip.py | vbuf equal to vin allowed | `tests/test_chip.py::test_vbuf_at_or_below_vin_names_vbuf` |
| 69 | chip.py | pulse allowed up to a fifth of the period | `tests/test_chip.py::test_pulse_over_a_tenth_of_the_period` |
| 70 | chip.py | zero allowed for a positive key | `tests/test_chip.py::test_zero_or_negative_is_named[0-vin]` |
| 71 | chip.py | equal actuator ends allowed | `tests/test_chip.py::test_actuator_range_that_does_not_rise_names_actuator_max[equal_low]` |
| 72 | chip.py | device rating doubled | `tests/test_chip.py::test_vbuf_past_a_bound_names_vbuf_and_that_bound[5.51-over the 5.5 V rating]` |
| 73 | devices.py | table follower V_SG doubled | `tests/test_sizing.py::test_hold_meets_droop_and_pedestal_with_margin` |
| 74 | devices.py | table follower gm/I doubled | `tests/test_sizing.py::test_quiescent_current_and_gain_by_hand` |
| 75 | devices.py | table follower V_dsat doubled | `tests/test_devices.py::test_follower_small_signal_matches_a_direct_operating_point` |
| 76 | devices.py | table follower gds/I doubled | `tests/test_devices.py::test_follower_small_signal_matches_a_direct_operating_point` |
