# Sizing of the reference block

The block in CI is the one that `islotune size chips/ref.toml` derives from the device tables. This note gives what each step chose for the reference chip, where we departed from the first plan, and how the predictions compare with the benches. The sizes come from `build/ref/sizing.json` of commit 28a6f37, and the sign-off figures from the later CI run named below, on the layout of docs/layout.md.

## Devices

| Device | W / L (um) | Fingers | Set by |
|---|---|---|---|
| M1 (each half) | 2.08 / 0.5 | 1 | step 4, recharge of C_S in series with 4 pF |
| D inverter | 0.42 / 0.5 | 1 | step 4, the M1 nfet gate within a fifth of t_gap |
| M2 | 48.3 / 1.0 | 5 | steps 2 and 3, 1.5 times M3 |
| M3 | 32.2 / 1.0 | 4 | steps 2 and 3, track drift |
| M4, M5 | 0.42 / 0.5 | 1 | step 5, the narrowest switch that settles its gate |
| CHA, CHB | 6.3 x 6.3 MIM, 83 fF | | step 5, each branch's own hold step |
| M6, M7 | 55.14 / 2.0 | 6 | step 6, gm/I of 12 at the worst corner, 5.50 uA |
| M8, M9 | 31.04 / 2.0 | 4 | step 6, V_dsat at most a third of the headroom left at ss, -40 C |
| MB | 124.28 / 2.0 | 13 | step 7, four times M8 |
| bias resistor | 176 kohm, 7 segments | | step 7 |
| CLP, CLN | 22.3 x 22.3 MIM | | the chip file's 1 pF load |

## Departures from the first plan

- **Unequal reset switches.** With M2 = M3 no channel length keeps the track drift under a quarter of the 1% band short of L = 2 um, because the off current per um and the on-resistance per um trade almost one for one (the drift at ff, 125 C is 0.313 mV at L = 1 um, 0.304 mV at 1.5 um and 0.275 mV at 2 um against 0.276 mV). A 76.5/2 pair met every row in a spec run on its extracted netlist, but its channel charge moved VA and VB by 0.52 to 0.57 V when R fell, and the gain error rose to 3.5% and the nonlinearity to 0.85%. Only M3 leaks from the floating VB, so step 3 now lets M2 be k times wider than M3, and takes the shortest length and then the least k that hold the drift. At L = 1 um and k = 1.5 the drift is 0.262 mV and the excursion 183 to 263 mV.
- **Follower inversion level.** At 125 C a pfet_g5v0d10v5 reaches only about 15 /V of gm/I in weak inversion, so the first plan's 15 /V would have forced a follower of almost 280 um. Step 6 takes 12 /V at the worst corner.
- **Follower length.** In a spec run of the design with 1 um followers the offset stretch row read 12.4 mV at 3 sigma over 40 samples (13.0 mV over 300 samples with `make mc`). At L = 2 um it reads 8.36 mV. The longer follower raises the droop from 0.39 to 0.97 mV at ss, 125 C, which is still under half of the 2 mV row.

## Predictions against the benches

tests/test_agreement.py runs the benches on the schematic (tt, except the drift, which the quiescent bench reads at ff, 125 C) and holds each prediction within the stated factor. The figures below are from that test's run on commit 28a6f37.

| Figure | Predicted | Bench | Held within |
|---|---|---|---|
| gain of VOUTP - VOUTN against equation (1) | 0.9899 | 0.9962 | 0.02 |
| settling | 105.8 ns | 63.9 ns | factor 2.5 |
| pedestal | 0.341 mV | 0.346 mV | factor 3 |
| droop | 0.348 mV | 0.70 mV | factor 3 |
| track drift at ff, 125 C | 0.262 mV | 0.222 mV | factor 3 |
| static intercept | 2.04 mV | 0.78 mV | factor 2, fails (tests/misses.md) |

The predicted settling at a tenth of the bias is 861 ns, above the 250 ns pulse, and the bias_tenth fault fails the settling row. The droop prediction counts leakage only, and the bench shows twice that at tt because the larger follower drags its gate for longer after the hold step. The intercept prediction puts half of M3's gate charge on VB, and the bench shows about 0.4 of it.

## Sign-off figures

From `.ci/run` on a clean clone of commit 23cabc9 on 2026-12-24, held to two cores with `taskset -c 0,1` (SIGNOFF PASS with parasitics = "rc", the five faults caught, 721 s for the whole CI job, of which 678 s for `signoff run`).

| Row | Worst | Where | Limit |
|---|---|---|---|
| gain_error | -0.858 % | ss, -40 C | within 5 % |
| nonlinearity | 0.576 % FS | ss, 125 C | at most 1 % FS |
| reset | 0.304 mV | ss, 125 C | at most 1 mV |
| droop | 0.967 mV | ss, 125 C | at most 2 mV |
| pedestal | 0.0757 mV | ff, 125 C | at most 5 mV |
| quiescent | 37.4 uA | ff, -40 C | at most 100 uA |
| settling | 91.5 ns | ss, 125 C | at most 250 ns |
| pedestal over 40 samples | 0.203 mV | tt, sample 12 | at most 5 mV |
| offset, 3 sigma over 40 samples (stretch) | -7.69 mV | tt | within 10 mV |
| area (stretch) | 7043.9 um2 | bounding box | at most 15000 um2 |

## Mismatch and run time

`make mc` on commit 28a6f37 (before the layout for the rows, parasitics = "c") gave 0.461 mV for the largest pedestal over 300 samples (tt, sample 214) and -7.78 mV for the offset at 3 sigma over 300 samples. On commit 23cabc9's layout with parasitics = "rc" it gave 0.298 mV (tt, sample 43) and -8.53 mV. On commit 28a6f37, with parasitics = "c" and three faults, `signoff run` took 5 min 11 s with `-j 2` on this machine while `make mc` ran beside it.
