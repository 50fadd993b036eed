# Sizing of the reference block

The block in CI is the one that `islotune size chips/ref.toml` derives from the device tables. This note gives what each step chose for the reference chip, where we departed from the first plan, and how the predictions compare with the benches. The sizes come from `build/ref/sizing.json` of commit 719c38a (the same as on commit 28a6f37), and the sign-off figures from the CI run named below, on the layout of doc/layout.md.

## Devices

| Device | W / L (um) | Fingers | Set by |
|---|---|---|---|
| M1 (each half) | 2.08 / 0.5 | 1 | step 4, recharge of C_S in series with 4 pF |
| D inverter | 0.42 / 0.5 | 1 | step 4, the M1 nfet gate within a fifth of t_gap |
| M2 | 48.3 / 1.0 | 5 | steps 2 and 3, 1.5 times M3 |
| M3 | 32.2 / 1.0 | 4 | steps 2 and 3, track drift |
| M4, M5 | 0.42 / 0.5 | 1 | step 5, the narrowest switch that settles its gate |
| CHA, CHB | 6.3 x 6.3 MIM, 83 fF | | step 5, the single-branch rule of the first charge model |
| M6, M7 | 55.14 / 2.0 | 6 | step 6, gm/I of 12 at the worst corner, 5.50 uA |
| M8, M9 | 31.04 / 2.0 | 4 | step 6, V_dsat at most a third of the headroom left at ss, -40 C |
| MB | 124.28 / 2.0 | 13 | step 7, four times M8 |
| bias resistor | 176 kohm, 7 segments | | step 7 |
| CLP, CLN | 22.3 x 22.3 MIM | | the chip file's 1 pF load |

## Departures from the first plan

- **Unequal reset switches.** With M2 = M3 no channel length keeps the track drift under a quarter of the 1% band short of L = 2 um, because the off current per um and the on-resistance per um trade almost one for one. Step 3's own arithmetic with W2 = W3 gives 0.314 mV at L = 1 um, 0.304 mV at 1.5 um and 0.275 mV at 2 um against 0.276 mV (commit 719c38a). That 76.48/2 pair met the static and reset rows on its extracted netlist, but its channel charge moved VB by 525 to 587 mV when R fell, and the gain error reached 3.77% (ff, 125 C) and the nonlinearity 0.935% FS (tt). Only M3 leaks from the floating VB, so step 3 lets M2 be k times wider than M3, and takes the shortest length and then the least k that hold the drift. At L = 1 um and k = 1.5 the drift is 0.262 mV and VB moves 195 to 264 mV when R falls.
- **Follower inversion level.** At 125 C a pfet_g5v0d10v5 of L = 2 um reaches only about 16 /V of gm/I at the lowest density of the device tables' scan, so 15 /V at the worst corner would need a follower of 279.7 um (step 6 on commit 719c38a with FOLLOWER_GM_OVER_I = 15). Step 6 takes 12 /V.
- **Follower length.** With 1 um followers (19.6/1) the offset stretch row misses, -13.68 mV at 3 sigma over 40 samples and over 300 samples. The 2 um followers read -7.69 mV over 40 samples. The longer follower raises the worst droop from 0.390 mV (ff, 125 C) to 0.967 mV (ss, 125 C), which is still under half of the 2 mV row.

The figures of the rejected designs come from `signoff sim` runs on commit 30e5c5e, each in a copy of the project with one line of islotune/sizing.py changed and the copy rebuilt with `python3 -m islotune build chips/ref.toml`:

| Design | Change | Command, from the copy's root | Figures |
|---|---|---|---|
| equal pair | `RESET_RATIOS = (1.0,)` | `signoff sim signoff/dacea.toml static -D variant=ref` and the same for `reset` | gain error 0.788 to 3.770 %, nonlinearity 0.675 to 0.935 % FS, vb_injection_mv 525.5 to 586.7 over the five corners |
| 1 um followers | `FOLLOWER_L = 1.0` | `signoff sim signoff/dacea.toml offset --corner tt -D variant=ref`, again with `--samples 300`, and `droop` | offset -13.68 mV at 3 sigma over 40 and over 300 samples, droop 0.283 to 0.390 mV |
| as built | none | `reset` and `droop` as above, and `offset --corner tt` | vb_injection_mv 195.4 to 263.9, droop 0.517 to 0.967 mV, offset -7.69 mV |

The first draft of this note gave 3.5 %, 0.85 %, 0.52 to 0.57 V, 183 to 263 mV, 12.4 mV, 13.0 mV, 8.36 mV and 0.39 mV without naming their runs. These runs did not reproduce them, and the figures above replace them.

## Predictions against the benches

tests/test_agreement.py runs the benches on the schematic and holds each prediction within the stated window of its bench, at tt unless the table says otherwise. The recharge is read on the extracted block. The figures below are from those benches run by the same code (tests/benchrun.py) on commit 06c3302.

| Figure | Predicted | Bench | Held within |
|---|---|---|---|
| follower gain error, VOUTP - VOUTN against VA - VB | -1.01% | -0.91% | 0.8 to 1.25 |
| gain error against equation (1) | -1.01% | -0.38% | factor 2, fails (tests/misses.md) |
| settling | 105.8 ns | 64.0 ns | 1 to 2 |
| reset residual at ss, 125 C | 0.333 mV | 0.183 mV | 1 to 2.5 |
| R fall excursion of VB at ff, 125 C | 595 mV | 249 mV | factor 2, fails (tests/misses.md) |
| quiescent current | 33.0 uA | 32.97 uA | 5% |
| quiescent current at ss, 125 C, the least corner current | 29.17 uA | 29.30 uA | 5% |
| quiescent current at ff, 125 C | 37.01 uA | 37.29 uA | 5% |
| pedestal, largest step over the hold | 0.341 mV | 0.355 mV | factor 1.5 |
| each output's own step over the hold | 4.55 mV | 9.61 mV | factor 2, fails (tests/misses.md) |
| recharge, extracted | 0.00867 mV | 0.00767 mV | factor 2 |
| droop | 0.348 mV | 0.70 mV | factor 2, fails (tests/misses.md) |
| track drift at ff, 125 C | 0.262 mV | 0.222 mV | factor 1.5 |
| static intercept | 2.04 mV | 0.78 mV | factor 2, fails (tests/misses.md) |

The settling and reset predictions are upper estimates, so a prediction under its bench fails as well as one over twice (2.5 times for the reset) its bench. The predicted settling at a tenth of the bias is 861 ns, above the 250 ns pulse, and the bias_tenth fault fails the settling row. The gain prediction is the followers' alone, and the divider's own VA - VB rises 0.54% faster than equation (1) on the bench, which the prediction does not model. The droop prediction counts the junction leakage and gmin at the hold node, 1.86 pA, and the bench shows about 3.7 pA at tt. With ngspice's gmin lowered tenfold the bench reads 0.38 mV, so about 2 pA comes from a path that the step does not model, and that path was not traced. The intercept and excursion predictions put half of each reset switch's gate charge on its node, and the benches show about 0.4 of it. The single-branch model of step 5 reads about half of what each output does over the hold, so it sizes C_H as a rule and is not a bound on either output.

Where the prediction is a product of table values and no bench reads it alone, tests/test_sizing.py holds it to a value worked by hand from the tables. These are q3 (also against the drawn M3's gate charge in an ngspice run, within 5%), the injection offset, the intercept, the droop, the single-branch step, the inverter width and the transmission gate's R_on (also against an ngspice run of M1 at its size, within 3%).

The recharge figure is V_IN exp(-t / (R_on C)) after about 13 time constants, so it moves by a factor of 2 for a 5% change of the time constant. The prediction includes an estimate of 0.3 pF on VA, which the extracted layout has and the schematic does not, so the comparison is made on the extracted block.

## Sign-off figures

From `.ci/run` on a clean clone of commit 719c38a on 2026-12-24, held to two cores with `taskset -c 0,1` (SIGNOFF PASS with parasitics = "rc" and the six faults caught, 933 s for the whole CI job, of which 777 s for `signoff run`). The m1_fifth fault failed the recharge row at every corner, from 55.4 mV to 415.3 mV (ss, 125 C).

| Row | Worst | Where | Limit |
|---|---|---|---|
| gain_error | -0.858 % | ss, -40 C | within 5 % |
| nonlinearity | 0.576 % FS | ss, 125 C | at most 1 % FS |
| reset | 0.304 mV | ss, 125 C | at most 1 mV |
| droop | 0.967 mV | ss, 125 C | at most 2 mV |
| pedestal | 0.351 mV | ff, -40 C | at most 5 mV |
| quiescent | 37.4 uA | ff, -40 C | at most 100 uA |
| settling | 91.7 ns | ss, 125 C | at most 250 ns |
| pedestal over 40 samples | 0.440 mV | tt, sample 12 | at most 5 mV |
| recharge (our own row) | 0.267 mV | ss, 125 C | at most 1 mV |
| offset, 3 sigma over 40 samples (stretch) | -7.69 mV | tt | within 10 mV |
| area (stretch) | 7043.9 um2 | bounding box | at most 15000 um2 |

The pedestal rows read the largest step over the whole hold from commit 719c38a on. The CI run of commit 23cabc9 read it 1 ns before R falls, where the reset feedthrough cancels part of the Hold step, and gave 0.0757 mV and 0.203 mV on the same layout.

## Mismatch and run time

`make mc` on commit 719c38a, held to six cores with `taskset -c 2-7` while CI ran on the other two, gave 0.539 mV for the largest pedestal over 300 samples (tt, sample 43) and -8.53 mV for the offset at 3 sigma over 300 samples, in 7 min 35 s.
