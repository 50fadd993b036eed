# Review table

We keep one row for each finding of the design review of the plan. A finding is closed only by the test or run named in its row; until then it is open, with the issue that closes it. Figures named here come from the CI run of the issue "Reference DACEA block" unless the row says otherwise.

| # | Finding | Status | Test or run |
|---|---|---|---|
| 1 | Hold droop with transmission-gate hold switches and no hold capacitor | partly closed | M4 and M5 are PMOS only and CHA, CHB are drawn (templates/dacea.spice.j2). The droop row runs on the extracted netlist at all five corners in `signoff run`. The sizing test of the predicted droop against the bench is open, closed by the issue "Sizing steps..." |
| 2 | Differential pedestal over 5 mV at the top of the actuator range | partly closed | The pedestal bench runs at actuator_max, and the pedestal and pedestal_mismatch rows run in `signoff run`. The agreement test of the predicted pedestal is open, closed by the issue "Sizing steps..." |
| 3 | C_P from summed C elements misses the junction half | open | issue "Layout for the rows" (parasitics.py and its hand-sum test) |
| 4 | VB drifts during the track from M3 leakage | open | step 3 sets the M2, M3 length from a single off-current constant; the settle row and the drift test come with the issue "Sizing steps..." |
| 5 | VB has no DC path, so start-up states are wrong | closed | tests/test_benches.py holds every rendered transient bench to two warm-up pulses before the measured one; no bench sets .ic on VB |
| 6 | Bias fault not caught at a 20 uA follower current | open | step 6 sizes about 4.5 uA and predicts settling at a tenth (test_sizing.py); the [[fault]] comes with the settle bench in the issue "Sizing steps..." |
| 7 | Chip-file check accepts a file that equation (1) alone puts over 1% nonlinearity | closed | tests/test_chip.py: C_S = 40 pF fails naming cs and actuator_max, the reference passes, and cs = 98.45 pF, just past the bound, fails |
| 8 | Reset injection when R falls | partly closed | the reset row reads VB 1 ns before R begins to fall, and the reset bench prints vb_injection_mv at every corner; the comparison of the predicted offset with the static bench's intercept is open, closed by the issue "Sizing steps..." |
| 9 | Ring check could pass a deleted ring | open | issue "Layout for the rows" (rings.py and the ring-deletion fault) |
| 10 | Equation fault could run the original module | open | issue "Sizing steps..." (the static bench's post script and the exchange fault) |
| 11 | CI could overrun at a fine time step | partly closed | every bench states its time step and point count (tests/test_benches.py) and CI prints each stage's time; the budget for both chips and all faults is open until the second chip and the faults are in |

## Figures of the last sign-off run

From `.ci/run` on a clean clone of main on 2026-12-23 (signoff 1.6c, `signoff run signoff/dacea.toml -D variant=ref`, extracted netlist with parasitics = "c", five corners). The verdict was SIGNOFF OPEN: drc, lvs, pex and lock passed, and spec stayed open on the three rows whose benches are not built.

| Row | Worst | Where | Limit |
|---|---|---|---|
| reset, vb_residual_mv at actuator_max | 0.193 mV | ss, 125 C | at most 1 mV |
| droop | 0.211 mV | ss, 125 C | at most 2 mV |
| pedestal at actuator_max | 0.290 mV | ff, 125 C | at most 5 mV |
| pedestal over 40 mismatch samples | 0.313 mV | tt, sample 16 | at most 5 mV |
| quiescent | 29.5 uA | ff, -40 C | at most 100 uA |
| area (stretch) | 5790.4 um2 | bounding box | at most 15000 um2 |
| gain_error, nonlinearity, settling | not measured | | benches not built (signoff/pending) |
| offset (stretch) | not measured | | bench not built (signoff/pending) |
