# Listed misses

Test cases that fail and are kept, each marked xfail(strict=True) so that CI still runs them and notices when one starts to pass.

| Test | Why it fails |
|---|---|
| tests/test_agreement.py::test_predicted_intercept_within_a_factor_of_two_of_the_static_intercept | Sizing step 2 puts half of M3's gate charge on VB when R falls. At tt on the schematic the static bench's intercept is 0.78 mV against 2.04 mV predicted (2.6 times), and the reset bench's excursion is about 0.4 of the predicted one. With R's 1 ns edge much of the channel charge leaves through the source to VSS while the switch still conducts, which the half split does not model. |
| tests/test_agreement.py::test_predicted_single_branch_step_within_a_factor_of_two_of_the_bench | Sizing step 5's single-branch model, half of M5's channel charge over C_H + C_gate, gives 4.55 mV at tt. Over the hold each output of the schematic moves 9.61 mV at tt (10.08 mV on the extracted block), rising for about 100 ns after H rises and again while VA and VB recharge (pedestal bench waves of commit 81b1431), so the model reads about half of the bench. The model has no term for either rise. |
