# Review table

We keep one row for each finding of the design review of the plan. A finding is closed only by the test or run named in its row; until then it is open, with the issue that closes it. Figures named here come from the runs that docs/sizing.md names.

| # | Finding | Status | Test or run |
|---|---|---|---|
| 1 | Hold droop with transmission-gate hold switches and no hold capacitor | closed | M4 and M5 are PMOS only and CHA, CHB are drawn. Step 5 sizes C_H from the junction leakage of the device tables plus gmin. The droop row runs on the extracted netlist at all five corners in `signoff run`, and tests/test_agreement.py holds the predicted droop within a factor of 3 of the droop bench at tt |
| 2 | Differential pedestal over 5 mV at the top of the actuator range | closed | The pedestal bench runs at actuator_max. The pedestal and pedestal_mismatch rows run in `signoff run`, tests/test_agreement.py holds the predicted pedestal within a factor of 3 of the bench at tt, and the m4_tenfold [[fault]] must fail spec:pedestal |
| 3 | C_P from summed C elements misses the junction half | closed | islotune/parasitics.py measures C_P by an AC run at VB of the netlist that `signoff extract` writes, in the track state, with the VB to VA coupling apart, and `islotune build` prints it with its equation (2) offset (138.7 fF and 4.58 mV at tt for the layout of docs/layout.md). tests/test_parasitics.py holds it within 0.7 to 1.4 of a hand sum of the device junctions from the device tables, CHB and the C elements on VB and GB, and checks the junction of the tables against two drains that differ only in area or sidewall |
| 4 | VB drifts during the track from M3 leakage | closed for the reference chip | Step 3 takes the shortest M2, M3 length and then the least width ratio W2 / W3 that keep the drift under a quarter of the 1% band, from the off current of the device tables at ff 125 C. tests/test_agreement.py holds the predicted drift within a factor of 3 of VB in the quiescent bench at ff 125 C, and the settling row runs at all five corners. The second chip has no sign-off run yet (signoff/pending) |
| 5 | VB has no DC path, so start-up states are wrong | closed | tests/test_benches.py holds every rendered transient bench to two warm-up pulses before the measured one; no bench sets .ic on VB |
| 6 | Bias fault not caught at a 20 uA follower current | closed | Step 6 takes the least current that settles with a margin of 3 and predicts the settling at a tenth of it (tests/test_sizing.py, tests/test_agreement.py). The bias_tenth [[fault]] cuts each follower to a tenth of its current and must fail spec:settling |
| 7 | Chip-file check accepts a file that equation (1) alone puts over 1% nonlinearity | closed | tests/test_chip.py: C_S = 40 pF fails naming cs and actuator_max, the reference passes, and cs = 98.45 pF, just past the bound, fails |
| 8 | Reset injection when R falls | partly closed | The reset row reads VB 1 ns before R begins to fall, and the reset bench prints vb_injection_mv at every corner. Step 2 predicts the offset that M3 leaves on VB. The comparison with the static bench's intercept fails (predicted 2.6 times the bench at tt) and is a listed miss in tests/misses.md |
| 9 | Ring check could pass a deleted ring | closed | islotune/rings.py finds the follower wells from the extracted PMOS devices of the GDS, not from the rings, requires exactly two, and checks a closed n-tap ring on each well's source net and a closed p-tap ring around that well alone. tests/test_rings.py holds drawn cases with a gap, a ring on the wrong net, a missing ring, a shared p-tap ring and a third well, and the real layout with a ring deleted. The ring_deleted [[fault]] must make the check print "VOUTN well: n-tap ring missing" |
| 10 | Equation fault could run the original module | closed | The static post script runs as `python3 -m islotune.measure` from the project root with the root on PYTHONPATH, and refuses to run an islotune.equations from outside that folder (tests/test_measure.py). The equation_exchange [[fault]] must fail spec:gain_error |
| 11 | CI could overrun at a fine time step | partly closed | Every bench states its time step and point count and steps at 1 ns only around the pulses (tests/test_benches.py), and CI prints each stage's time. `.ci/run` held to two cores took 721 s for the reference chip with its five faults and parasitics = "rc" (docs/sizing.md). The second chip is not in CI yet, so the budget for both chips is open |

## Figures of the last sign-off run

The figures of every row, from `.ci/run` on a clean clone of commit 23cabc9 on 2026-12-24 (SIGNOFF PASS, with drc, lvs, pex, spec, lock and the five faults passing), are in the sign-off table of docs/sizing.md.
