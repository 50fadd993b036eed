# Bench run time

Every transient bench runs two warm-up pulses and the measured pulse, with a 1 ns step limit where the block switches and ngspice's own limit of a fiftieth of the run in the tracks. Up to commit 93ec659 the 1 ns limit ran on for two pulse widths past every H fall, warm-up pulses included, and the droop bench kept it from time zero up to its hold, through both 20 us tracks. At tt the droop bench took 22589 time points, and the static bench about 2650 for each of its eight actuator values.

The step limit now covers each pulse from 20 ns before H rises to its end. Only the settle bench, which reads the output after H falls, keeps the two pulse widths past the H fall of its measured pulse, and the model check keeps them past every measured pulse. The droop bench takes the same limits up to its hold, so at tt it now takes 1117 time points, and the static bench about 1180 for each actuator value.

## Figures

Both sets of benches ran on the reference block of one GDS, with `signoff sim` on three cores each at the same time: every bench at the nine corners of signoff/dacea.toml and at 4.5 V where a row names it, then the pedestal and offset rows over 40 mismatch samples at tt. Every figure of the new benches lies within 0.33% of the old one (droop at ff, 125 C, 0.301 against 0.302 mV, which is one printed digit). The static, settling, reset and quiescent figures agree to the fifth digit. tests/test_benches.py holds the two runs' values (tests/cases/bench_speed/) to 1% of each old figure plus one printed digit of the droop rows, and shows that a figure moved by 2% or by a factor of 2 either way is seen.

| Bench | Runs | Old, s | New, s |
|---|---|---|---|
| static | 18 | 689 | 350 |
| droop | 18 | 700 | 63 |
| settle | 18 | 201 | 134 |
| reset | 18 | 149 | 110 |
| recharge | 18 | 104 | 65 |
| pedestal | 18 | 92 | 58 |
| quiescent | 18 | 78 | 43 |
| offset | 9 | 37 | 28 |
| all, wall time on three cores | | 697 | 296 |
| pedestal and offset, 40 samples each, wall time on three cores | | 136 | 90 |

The seconds of each bench are the sum over its runs, from each run's deck to its log.

## Sign-off time

`make signoff CHIP=ref` was timed with `/usr/bin/time -v` for both sets of benches in one session, twice. All four runs ended in SIGNOFF PASS.

| Benches | Cores | Wall time, s | spec, s | faults, s |
|---|---|---|---|---|
| commit 93ec659 | 0 and 1, alone on them | 1223.3 | 838 | 375 |
| this change | 0 and 1, right after | 634.3 | 385 | 238 |
| commit 93ec659 | 2 and 3, beside the next run and `.ci/run` | 1321.7 | 923 | 384 |
| this change | 4 and 5, at the same time | 663.8 | 430 | 220 |

The new sign-off takes 0.519 of the old time on cores 0 and 1, and 0.502 side by side, so the target of half is not met yet. The spec stage takes 0.46 of its old time. The faults stage takes 0.63, because the equation_exchange fault runs the static bench at all nine corners, one at a time, and the static bench gained least.

## Attempts that moved a figure

Each of these was run against the same old figures and kept out, because a figure moved past the 1% that the comparison allows.

- Warm-up pulses with no 1 ns limit: 202 s for every bench on three cores, but the reset row at 4.5 V and ss, 125 C read 0.3792 mV against 0.3835 mV (1.12%).
- A 1 ns limit only around the control edges of every pulse: the gain error at ss, 125 C moved from -1.879% to -1.975%, and the static bench took as long as before.
- 5 ns instead of 20 ns of fine steps ahead of H rise: 281 s for every bench, and the nonlinearity at ff, 125 C moved by 1.6%.
