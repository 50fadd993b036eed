# Sizing of the two chips

The blocks in CI are the ones that `islotune size chips/ref.toml` and `islotune size chips/cs47.toml` derive from the device tables, with no per-chip edit anywhere. The reference chip has C_S = 100 pF with a 0.5 to 4 pF actuator, and the second chip C_S = 47 pF with a 1 to 2 pF actuator. Both run V_IN = 3.3 V, a 250 ns pulse at 50 kHz and a 1 pF load. This note gives what each step chose, the attempts that led to the reset switches of both chips, and how the predictions compare with the benches. The sizes come from `build/CHIP/sizing.json` of commit 00b4a7a, and the layouts are drawn as doc/layout.md describes.

## Devices

| Device | Reference, W / L (um) | Second chip, W / L (um) | Set by |
|---|---|---|---|
| M1 (each half) | 6.28 / 0.5 | 3.16 / 0.5 | step 4, recharge of C_S in series with C_max at 4.5 V and ss, 125 C |
| D inverter | 0.42 / 0.5 | 0.42 / 0.5 | step 4, the M1 nfet gate within a fifth of t_gap |
| M2 | 18.74 / 0.5, 2 fingers | 15.82 / 0.5, 2 fingers | steps 2 and 3, k = 1.11 and 2.04 times M3 |
| M3 | 16.88 / 0.8, 2 fingers | 7.75 / 1.0 | steps 2 and 3, track drift |
| M4, M5 | 0.42 / 0.5 | 0.42 / 0.5 | step 5, the narrowest switch that settles its gate |
| CHA, CHB | MIM, 86 fF | the same | step 5, the single-branch rule of the first charge model |
| M6, M7 | 199.8 / 0.5, 20 fingers | the same | step 6, gm/I of 12 at the worst corner, 4.48 uA, the least gate area that leaves M8 its room at 4.5 V |
| M8, M9 | 63.49 / 2.0, 7 fingers | the same | step 6, V_dsat at most a third of the room left at 4.5 V at every corner |
| MB | 254.02 / 2.0, 26 fingers | the same | step 7, four times M8 |
| bias resistor | 220 kohm, 9 segments | the same | step 7 |
| CLP, CLN | 22.3 x 22.3 MIM | the same | the chip file's 1 pF load |

The follower, bias and hold steps depend on the pulse, the load and the supplies, which both chips share, so only M1 to M3 differ.

## Follower headroom at the low supply

The crossings study runs every bench at VBUF = 4.5 V as well as 5.0 V (doc/crossings.md). On the extracted reference block of commit 81b1431, with 55.14/2 followers at 5.5 uA, slow transistors at -40 C and 4.5 V gave a gain error of -18.9% with the passives high and -27.0% with them low. The follower's V_IN + |V_GS| was 3.3 + 1.16 to 1.20 V, which left M8 and M9 in triode at about half their current. Step 6 now checks V_IN + |V_GS| + 3 V_dsat(M8) against 0.9 of vbuf (4.5 V) at every corner, and reports V_IN + |V_GS| + V_dsat(M8), the least VBUF at which the headroom check holds, for each corner.

| Corner | tt | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| least VBUF of step 6 (V) | 4.15 | 4.34 | 4.02 | 4.22 | 3.89 |

A lower |V_GS| can come only from a lower current density or a lower threshold, since the gate drive above threshold is already small at gm/I = 12. We tried three ways before taking the short follower:

1. **A wider follower in deeper weak inversion at L = 2 um.** Each halving of the density lowers |V_GS| by only n U_T ln 2, about 20 mV at -40 C. At 0.1 uA per square |V_GS| at ss, -40 C is 1.178 V at L = 2 um and 1.067 V at L = 0.5 um (device tables of commit 00b4a7a), because the short channel has the lower threshold. Step 6 restricted to L = 2 um needs 8275 um2 of gate for M6 to M9 and MB, against 960 um2 at L = 0.5 um (tests/test_sizing.py holds the ratio over 8).
2. **A current source of smaller V_dsat with the old follower.** The old follower alone took V_IN + |V_GS| = 4.52 V at ss, -40 C, over the 4.5 V supply, so no current source fits under it.
3. **A lower follower current.** The follower current is set by the gm that the settling needs at gm/I = 12, and halving the density at the same current only gives the 20 mV of the first attempt.

The follower lengths of the device tables (0.5, 1, 2 and 4 um) are all tried by step 6, which takes the least gate area. L = 1 um is worse than L = 2 um at ss, -40 C, and L = 0.5 um wins. Two short-follower designs were run on the extracted reference block in a copy of commit 9d7114d with step 6 changed by hand, with `signoff sim signoff/dacea.toml static --corner ss_cold --at vdd=4.5,5.0` and `offset --corner tt` over 40 samples:

| Follower | Room rule for M8 | Gain error at ss, -40 C, 4.5 V and 5.0 V | Offset at 3 sigma, 40 samples |
|---|---|---|---|
| 55.14 / 2, as before | a third of the room at 5.0 V | -19.39% and -1.24% | -8.72 mV (CI of commit fb7dee4) |
| 59.46 / 0.5, gm/I of 14 | a third at 4.5 V | -2.19% and -1.72% | -12.97 mV, misses the 10 mV stretch row |
| 110 / 0.5 | a half at 4.5 V | -1.97% and -1.78% | -8.35 mV |
| 199.8 / 0.5, as built | a third at 4.5 V | doc/crossings.md | -8.01 mV (`signoff run` of the working tree of commit 9d7114d with this step 6) |

The short follower needs a wide gate for matching, because the offset stretch row reads the follower pair's threshold mismatch, so step 6 goes on to the largest width of least area that meets the room rule. The larger wells make the block 10887 um2 for the reference chip, against 6733 um2 before.

The low supply also slows the recharge. At 4.5 V the nfet half of M1 has 1.2 V of gate drive over its source at V_IN and carries almost nothing, and the reference chip's 3.89 um M1 left VA 1.03 to 2.12 mV short of V_IN against the 1 mV row (`signoff sim` at ss, -40 C, ff, 125 C and tt at 4.5 V on the working tree of commit 9d7114d). Step 4 now takes R_on at the slower of 5.0 V and 4.5 V, which is 4.5 V at ss, 125 C for both chips, and M1 grows to 6.28 um (3.16 um for the second chip). The device tables measure R_on from 1.0 V of gate drive for this.

The crossings are kept as rows that CI runs. The four crossing corners (ss at -40 C with the passives low, ff at 125 C with them high, tt with them high and low) are corners of signoff/dacea.toml, so every row runs there at 5.0 V. Rows of our own repeat every bench's rows at 4.5 V at ss, -40 C and ff, 125 C with the passives at both extremes, and the recharge at ss, 125 C as well, where M1 is slowest (the rows NAME_low_supply). The mismatch rows at 4.5 V and the other points at 4.5 V run only in `make crossings`. The benches take KLU, ngspice's other sparse solver, which runs the static bench of the extracted reference block at tt about three times faster with the same iterations, time points and figures (14.5 s against 5.8 s for one actuator value, commit 220723b), and that makes room for the crossings in CI.

## Reset switches and track drift

Between pulses VB floats on C_S + C_min, and the off M3 drains it. Step 3 holds that drift, I_off W3 (1/f_rate - t_p) / (C_S + C_min) at ff and 125 C, to 0.8 of a budget of a quarter of the 1% settling band. The budget is 0.276 mV for the reference chip and 0.165 mV for the second, whose span is smaller. Three choices make the drift reachable for both chips:

- **The reset gets three quarters of the pulse.** The reset discharges C_S, while the recharge only charges C_S in series with the actuator, about 4 pF. Step 1 gives the reset 176.25 ns and the recharge 58.75 ns of the 235 ns that the three gaps leave. M2 and M3 are then two thirds as wide for the same residual, and M1 twice as wide.
- **M2 takes the shortest channel.** Only M3 leaks from the floating VB, while M1 holds VA at V_IN through the track. M2 therefore runs at L = 0.5 um, which gives the least channel charge for its on-resistance.
- **The ratio is solved at each M3 length.** Step 2 gives W3 = (R_on3 W + R_on2 W / k) / R_sum, so the least k that holds the drift target is R_on2 W / (W3,max R_sum - R_on3 W), rounded up to 0.01 and at least 1. Step 3 solves it at every length of the device tables (0.5 to 4 um) and takes the length whose switches carry the least channel charge q2 + q3, because that charge moves VA and VB when R falls.

The 0.8 keeps a fifth of the budget in hand on each chip, so that the sizing does not rest on the last percent of a table value. The reference chip takes M3 at 0.8 um with a drift of 0.221 mV of 0.276 mV, and the second chip M3 at 1 um with 0.132 mV of 0.165 mV.

Beyond 2 um the off current stops falling as fast as the on-resistance rises. The off current per um at ff, 125 C and 3.3 V across, drain junction included, is 18.3 pA at L = 2 um, 9.4 pA at 3 um, 7.0 pA at 4 um, 6.1 pA at 6 um and 5.9 pA at 8 um, so its product with R_on W is least at 3 to 4 um (118 nV against 157 nV at 2 um). These figures come from `make tables` on a copy of commit aa7a3a4 with the length list extended to 8 um. The tables therefore stop at 4 um. A longer M3 costs its channel charge as the square of its length, so neither chip takes more than 1 um.

### Recorded attempts

Each attempt is step 3 run on both chip files with the change named, on the commit named. A "stop" is a SizingError of step 3. The excursion is step 2's predicted swing of VB when R falls (it reads high, tests/misses.md), and q2 + q3 is the channel charge that it comes from.

| Attempt | Commit and change | Reference: M2 / M3 (um), k, drift of budget (mV) | Second chip: M2 / M3 (um), k, drift of budget (mV) |
|---|---|---|---|
| 1. first design, equal shares, M2 and M3 of one length, k listed to 3 | aa7a3a4 as committed | 48.3/1 and 32.2/1, 1.5, 0.262 of 0.276, excursion 595 mV | stop, 0.183 of 0.165 at L = 2 um and k = 3 |
| 2. k listed to 8 | aa7a3a4 with `RESET_RATIOS` extended by 4, 5, 6 and 8 | 79.36/0.8 and 19.84/0.8, 4, 0.259 of 0.276, 552 mV | 109.12/2 and 21.81/2, 5, 0.164 of 0.165 (1% in hand), 1197 mV |
| 3. reset three quarters, k listed to 3 | aa7a3a4 with step 1 giving the reset 0.75 | 23.82/0.8 and 19.04/0.8, 1.25, 0.249 of 0.276, 238 mV | 18.38/1 and 9.19/1, 2, 0.156 of 0.165 (5%), 126 mV |
| 4. as built, but sized to the whole budget | 0838081 with `DRIFT_TARGET = 1.0` | 17.58/0.5 and 17.58/0.8, 1, 0.230 of 0.276, q 123 fC | 20.19/0.5 and 6.02/0.8, 3.35, 0.165 of 0.165 (0%), q 78 fC |
| 5. as built, equal shares | 0838081 with `RESET_SHARE = 0.5` | 36.4/0.5 and 27.15/1, 1.34, 0.221 of 0.276, q 254 fC | 32.16/0.5 and 32.16/3, 1, 0.124 of 0.165, q 656 fC |
| 6. as built, reset 0.85 | 0838081 with `RESET_SHARE = 0.85` | 15.5/0.5 and 15.5/0.8, 1, 0.203 of 0.276, q 108 fC, M1 6.5 | 9.69/0.5 and 7.75/1, 1.25, 0.132 of 0.165, q 71 fC, M1 3.29 |
| 7. as built | 0838081 | 18.74/0.5 and 16.88/0.8, 1.11, 0.221 of 0.276 (20%), q 123 fC, M1 3.9 | 15.82/0.5 and 7.75/1, 2.04, 0.132 of 0.165 (20%), q 86 fC, M1 1.97 |

Commit d5b1adf changed only the VA node of step 4 (below), which moved M1 to 3.89 and 1.96 um and left M2 and M3 as attempt 7 gives them.

Attempt 2 sizes the second chip with 1% in hand, and with a predicted excursion of 1197 mV, twice the 595 mV of the reference design of attempt 1. The split of attempt 3 is the largest single gain. Against it, the short M2 and the solved ratio of attempt 7 cut the channel charge from 192 to 123 fC for the reference chip and from 164 to 86 fC for the second (attempt 3's charge is its excursion times the VA node of that commit). Going on to a reset share of 0.85 saves another 17% of charge on the second chip but leaves the recharge 35 ns and M1 1.7 times as wide, so we keep 0.75.

## Departures from the first plan

- **Unequal reset switches.** With M2 = M3 and equal shares no channel length keeps the track drift under a quarter of the 1% band short of L = 2 um, because the off current per um and the on-resistance per um trade almost one for one. Step 3's own arithmetic with W2 = W3 gives 0.314 mV at L = 1 um, 0.304 mV at 1.5 um and 0.275 mV at 2 um against 0.276 mV (commit 719c38a). That 76.48/2 pair met the static and reset rows on its extracted netlist, but its channel charge moved VB by 525 to 587 mV when R fell, and the gain error reached 3.77% (ff, 125 C) and the nonlinearity 0.935% FS (tt). The reset switches above replace it.
- **Follower inversion level.** At 125 C a pfet_g5v0d10v5 of L = 2 um reaches only about 16 /V of gm/I at the lowest density of the device tables' scan, so 15 /V at the worst corner would need a follower of 279.7 um (step 6 on commit 719c38a with FOLLOWER_GM_OVER_I = 15). Step 6 takes 12 /V.
- **Follower length.** With 1 um followers (19.6/1) the offset stretch row misses, -13.68 mV at 3 sigma over 40 samples and over 300 samples. The 2 um followers of commit 30e5c5e read -7.69 mV over 40 samples. The longer follower raised the worst droop from 0.390 mV (ff, 125 C) to 0.967 mV (ss, 125 C), which is still under half of the 2 mV row. The low supply then made the follower short and wide (above).

The figures of the rejected designs come from `signoff sim` runs on commit 30e5c5e, each in a copy of the project with one line of islotune/sizing.py changed and the copy rebuilt with `python3 -m islotune build chips/ref.toml`:

| Design | Change | Command, from the copy's root | Figures |
|---|---|---|---|
| equal pair | `RESET_RATIOS = (1.0,)` | `signoff sim signoff/dacea.toml static -D variant=ref` and the same for `reset` | gain error 0.788 to 3.770 %, nonlinearity 0.675 to 0.935 % FS, vb_injection_mv 525.5 to 586.7 over the five corners |
| 1 um followers | `FOLLOWER_L = 1.0` | `signoff sim signoff/dacea.toml offset --corner tt -D variant=ref`, again with `--samples 300`, and `droop` | offset -13.68 mV at 3 sigma over 40 and over 300 samples, droop 0.283 to 0.390 mV |
| as built | none | `reset` and `droop` as above, and `offset --corner tt` | vb_injection_mv 195.4 to 263.9, droop 0.517 to 0.967 mV, offset -7.69 mV |

The first draft of this note gave 3.5 %, 0.85 %, 0.52 to 0.57 V, 183 to 263 mV, 12.4 mV, 13.0 mV, 8.36 mV and 0.39 mV without naming their runs. These runs did not reproduce them, and the figures above replace them.

The "as built" row of that table is the design of commit 30e5c5e, before the second chip.

## Predictions against the benches

tests/test_agreement.py runs the benches on the schematic of each chip and holds each prediction within the stated window of its bench, at tt unless the table says otherwise. The recharge is read on the extracted block. The figures below are from those benches run by the same code (tests/benchrun.py) on commit fb7dee4, whose benches integrate with gear, with the 55.14/2 followers and the 3.89 um M1 of that commit. The tests hold the predictions of commit 00b4a7a in the same windows, and the table was not run again for them.

| Figure | Reference, predicted | Reference, bench | Second chip, predicted | Second chip, bench | Held within |
|---|---|---|---|---|---|
| follower gain error, VOUTP - VOUTN against VA - VB | -1.01% | -0.91% | -1.01% | -0.90% | 0.8 to 1.25 |
| gain error against equation (1) | -1.01% | -0.74% | -1.01% | -0.82% | factor 2 |
| settling | 105.8 ns | 63.7 ns | 94.8 ns | 58.6 ns | 1 to 2 |
| reset residual at ss, 125 C | 0.333 mV | 0.176 mV | 0.333 mV | 0.130 mV | 1 to 2.5, fails for the second chip (tests/misses.md) |
| R fall excursion of VB at ff, 125 C | 228 mV | 94 mV | 83 mV | 49 mV | factor 2, fails for the reference (tests/misses.md) |
| quiescent current | 33.0 uA | 32.97 uA | 33.0 uA | 32.99 uA | 5% |
| quiescent current at ss, 125 C, the least corner current | 29.17 uA | 29.30 uA | 29.17 uA | 29.31 uA | 5% |
| quiescent current at ff, 125 C | 37.01 uA | 37.30 uA | 37.01 uA | 37.31 uA | 5% |
| pedestal, largest step over the hold | 0.341 mV | 0.365 mV | 0.362 mV | 0.390 mV | factor 1.5 |
| each output's own step over the hold | 4.55 mV | 9.67 mV | 4.53 mV | 9.68 mV | factor 2, failed on fb7dee4 and passes on 00b4a7a |
| recharge, extracted | 0.00977 mV | 0.00810 mV | 0.00947 mV | 0.01063 mV | factor 2 |
| droop | 0.348 mV | 0.442 mV | 0.348 mV | 0.444 mV | factor 2 |
| track drift at ff, 125 C | 0.221 mV | 0.195 mV | 0.132 mV | 0.114 mV | factor 1.5 |
| static intercept | 0.858 mV | 0.689 mV | 1.066 mV | 0.980 mV | factor 2 |

With the short followers of commit 00b4a7a each output's own step over the hold reads 7.23 mV for the reference chip and 7.30 mV for the second on the extracted block at tt (pedestal bench of the crossings study), and the single-branch test passes on the schematic, so it is no longer a listed miss. The settling and reset predictions are upper estimates, so a prediction under its bench fails as well as one over twice (2.5 times for the reset) its bench. The predicted settling at a tenth of the bias is 861 ns for the reference chip and 751 ns for the second, above the 250 ns pulse, and the bias_tenth fault fails the settling row of each.

With the smaller reset switches three figures that were listed misses on commit 06c3302 now agree for both chips. The static bench's gain error against equation (1) is -0.74% on the reference chip, where the equal-share design read -0.38%, so the divider's own slope over equation (1) fell from 0.54% to 0.18%. The intercept falls from 2.04 to 0.86 mV predicted and from 0.78 to 0.69 mV on the bench. The droop bench reads 0.44 mV where it read 0.70 mV. The path of the roughly 2 pA that the droop step did not model was not traced, and what in the reset switches carried it was not traced either.

The reset prediction starts the slow mode from V_IN C_max / (2 (C_S + C_max)), which holds for equal switches. With M3 3.8 times as resistive as M2 the second chip starts it from about a sixth of that, so the prediction reads 2.57 times its bench. It stays an upper estimate. The excursion model puts half of each switch's channel charge on VA and VB, and the benches show about 0.41 of it for the reference chip and 0.59 for the second.

The VA node of steps 2 and 4 is 20 fF plus 0.74 fF per um of M2, whose drain junction, gate overlap and strap sit on VA (how the node splits among them was not measured). AC runs of the extracted blocks at tt with M1, M2 and M4 off gave 32.6 fF for the reference chip (M2 18.74 um) and 26.5 fF for the second (15.82 um), both on commit 0838081, and 100.4 fF for the envelope chip env_cs100_a1p0_2p0 (115.32 um) of that commit, and the line lies 1.3, 5.2 and 4.9 fF over them. The 0.3 pF of the first design was ten times the first two, and it put the second chip's recharge prediction at 2.9 times its extracted bench. A fixed 50 fF, tried on commit 0838081, left the envelope chip's M1 sized for half its VA node, and its recharge row read 0.761 mV of 1 mV at ss 125 C against 0.377 mV predicted.

Where the prediction is a product of table values and no bench reads it alone, tests/test_sizing.py holds it to a value worked by hand from the tables. These are the drift pair of each chip, q2 and q3 (q3 also against the drawn M3's gate charge in an ngspice run, within 5%), the injection offset, the excursion, the intercept, the droop, the single-branch step, the inverter width and the transmission gate's R_on. The last is also held against an ngspice run of M1 at its size at ss, 125 C within 3%. At 4.5 V, which sets M1, it agrees, and at 5.0 V it reads 7.4% high on the 6.28 um gate and is a listed miss.

The recharge figure is V_IN exp(-t / (R_on C)) after about 13 time constants, so it moves by a factor of 2 for a 5% change of the time constant. Since M1 is sized at 4.5 V (commit 00b4a7a), the residual at 5.0 V is a few microvolts, and tests/test_agreement.py reads the recharge at tt and 4.5 V, 0.023 mV predicted for each chip.

## Sign-off figures

From `.ci/run` on a clean clone of commit ef38b4d on 2026-12-24, held to two cores with `taskset -c 0,1` and with an empty HOME. Both chips gave SIGNOFF PASS with parasitics = "rc" and the six faults caught, and the job took 2888 s of the 60 minute budget. Of that, pytest took 191 s (605 passed, 6 listed misses), `signoff run` of the reference chip 1322 s (spec 906 s, faults 416 s) and the second chip 1351 s (spec 916 s, faults 434 s). Each row runs at the five sign-off corners and the four crossing corners, and the rows at 4.5 V at their own corners. The same job took 4424 s on commit 91a1dd0, with five corners, three rows at 4.5 V and ngspice's default solver (review row X7), and 1049 s on commit fb7dee4, before the short followers. With the benches that step 1 ns only through each pulse (doc/benches.md), `.ci/run` of commit 7c64d2d took 1434 s, held to cores 2 and 3: pytest 160 s (736 passed, 6 listed misses), the model check 45 s, and `signoff run` 618 s for the reference chip and 583 s for the second, both SIGNOFF PASS. With the staircase and the settling steps in one transient each (doc/benches.md), `.ci/run` of commit ee06af8 on 2026-12-25 took 967 s, held to cores 0 and 1 with an empty HOME while other work ran on the other six cores: pytest 133 s (745 passed, 6 listed misses), the model check 41 s for both chips, and `signoff run` 387 s for the reference chip (spec 283 s, faults 102 s, report.json sha256 f0b7656d4694a76da2c7cbde2930a808fb747e1f65dd64ac976beeea9713c613) and 377 s for the second (spec 261 s, faults 115 s, report.json sha256 1df4e2bc16dfd03f9caf2161b57c7d24b8f08bc424b492a41cbab12782f0544e), both SIGNOFF PASS. With the pedestal read at actuator_min, the middle and actuator_max and the bias_third fault, `.ci/run` of commit b80cc00 took 991 s on cores 0 and 1 with an empty HOME: pytest 123 s (891 passed, 6 listed misses), the model check 32 s, and `signoff run` 425 s for the reference chip (spec 315 s, faults 110 s, report.json sha256 264a73533c7a3b124d3b730dbddbabcab2d4d2ce4c7157fe06805a03d0f9302c) and 390 s for the second (spec 270 s, faults 119 s, sha256 60b6372057bc7b86268138873fc9ece72c4ec6f1ff525bec188b7f88fdcbf7e0), both SIGNOFF PASS with the seven faults caught. The table holds that run's figures. The reference chip's pedestal is now read at its worst value, actuator_min (0.530 mV against 0.349 mV at actuator_max), while the second chip's worst stays at actuator_max. With any chip's views judged by one command, the measurement windows in steps of their own, the trunk test and the C_P check of the unfaulted build, `.ci/run` of commit b6e925b took 1082 s on cores 0 and 1 with an empty HOME: pytest 983 passed with 7 listed misses, and `signoff run` SIGNOFF PASS for the reference chip (spec 344 s, faults 128 s, report.json sha256 667c62563b59f83fb815b20eb6ab649af0f8172cab580f9d60569bb4912ba5e3) and the second (spec 288 s, faults 109 s, sha256 ad9c2e82f424994f3f459ce81fa0c2c431cda54195f8b94254625090acf5c723).

| Row | Reference, worst | Where | Second chip, worst | Where | Limit |
|---|---|---|---|---|---|
| gain_error | -2.121 % | ff, 125 C, passives high | -2.365 % | ff, 125 C, passives high | within 5 % |
| nonlinearity | 0.5132 % FS | ss, 125 C | 0.3017 % FS | tt | at most 1 % FS |
| reset | 0.297 mV | ss, 125 C | 0.1874 mV | ss, 125 C | at most 1 mV |
| droop | 0.372 mV | ff, 125 C, passives high | 0.373 mV | ff, 125 C, passives high | at most 2 mV |
| pedestal | 0.5298 mV | ss, -40 C, passives low | 0.2861 mV | ss, -40 C, passives low | at most 5 mV |
| quiescent | 31.71 uA | ss, -40 C, passives low | 31.72 uA | ss, -40 C, passives low | at most 100 uA |
| settling | 111.4 ns | ff, 125 C, passives high | 102.6 ns | ff, 125 C, passives high | at most 250 ns |
| pedestal over 40 samples | 0.6217 mV | tt, sample 8 | 0.3814 mV | tt, sample 37 | at most 5 mV |
| recharge (our own row) | 0.005796 mV | ff, 125 C | 0.009739 mV | ff, 125 C | at most 1 mV |
| gain_error at 4.5 V (our own row) | -2.151 % | ff, 125 C, passives high | -2.41 % | ff, 125 C, passives high | within 5 % |
| nonlinearity at 4.5 V (our own row) | 0.5068 % FS | ff, 125 C, passives high | 0.2977 % FS | ss, -40 C | at most 1 % FS |
| reset at 4.5 V (our own row) | 0.2918 mV | ff, 125 C, passives high | 0.1959 mV | ff, 125 C, passives high | at most 1 mV |
| droop at 4.5 V (our own row) | 0.402 mV | ff, 125 C, passives high | 0.402 mV | ff, 125 C, passives high | at most 2 mV |
| pedestal at 4.5 V (our own row) | 0.5299 mV | ss, -40 C, passives low | 0.2502 mV | ss, -40 C, passives low | at most 5 mV |
| quiescent at 4.5 V (our own row) | 27.06 uA | ss, -40 C, passives low | 27.08 uA | ss, -40 C, passives low | at most 100 uA |
| settling at 4.5 V (our own row) | 133.4 ns | ff, 125 C, passives high | 123.1 ns | ff, 125 C, passives high | at most 250 ns |
| recharge at 4.5 V (our own row) | 0.2977 mV | ss, 125 C | 0.3408 mV | ss, 125 C | at most 1 mV |
| offset, 3 sigma over 40 samples (stretch) | -8.153 mV | tt | -7.282 mV | tt | within 10 mV |
| area (stretch) | 10970 um2 | bounding box | 10610 um2 | bounding box | at most 15000 um2 |

The figures of commit fb7dee4, with the 55.14/2 followers, were gain error -1.236% and -1.384%, droop 0.512 and 0.514 mV, and an area of 6748.6 and 6543.6 um2. The short follower costs about 0.9 points of gain error and 4200 um2, and it keeps every row at 4.5 V.

On commit fb7dee4, against the first design (CI of commit 719c38a), the reference chip's reset residual fell from 0.304 to 0.295 mV, the droop from 0.967 to 0.512 mV and the pedestal from 0.351 to 0.273 mV, while the gain error rose from -0.858% to -1.236% (ss, -40 C). The block is 295.3 um2 smaller. Before the contact columns were made odd (CI of commit 2ad01e6) the reset row read 0.471 mV on the reference chip and 0.416 mV on the second, because of the 90 ohm that the extraction put at the switch terminals (design review rows C6 and L2).

## Review chips signed off outside CI

Two chips of the review of commit 6fc7adb are kept in chips/ with their views, each the reference chip with one value changed. Each was signed off from a clean clone of the commit named, with an empty HOME, by `make signoff CHIP=NAME` held to cores 4 to 7. Neither is in CI.

| Chip | Commit | Verdict | Sizes | Worst figures | sha256 of report.json |
|---|---|---|---|---|---|
| ref_vin3p0 (vin = 3.0 V) | 435b5a8 | SIGNOFF PASS, seven faults caught | C_H 86 fF, followers 34.56 um at 4.89 uA, M1 4.92 um | gain error -2.058% (ff, -40 C), nonlinearity 0.517% FS (ss, 125 C), reset 0.273 mV, droop 0.481 mV, pedestal 0.540 mV (ss, -40 C, passives low, at actuator_min), settling 102.9 ns, pedestal over 40 samples 0.671 mV, recharge at 4.5 V 0.232 mV, area 5399.2 um2; the offset stretch row misses at -13.68 mV | 10a2a6d74839d00c249aac7746075f5ebcb6dde8c3df162309d2b70972ec36c8 |
| ref_load2p0 (load = 2 pF) | b80cc00 | SIGNOFF PASS, seven faults caught | followers 365.93 um at 8.21 uA | gain error -2.116% (ff, 125 C, passives high), nonlinearity 0.516% FS (ss, 125 C), reset 0.300 mV, droop 0.546 mV, pedestal 0.438 mV, settling 107.3 ns, pedestal over 40 samples 0.553 mV, quiescent 58.0 uA, recharge at 4.5 V 0.298 mV, offset -5.42 mV; the area stretch row misses at 18221.2 um2 | 295cd9b326f9001efc91edbb9728ef6f5ceeaf65a6b9f50b4317af5fb2522795 |

On the 2 pF chip the bias_tenth fault settles in 2728 ns and bias_third in 371 ns, both at ff, 125 C with the passives high. On the 3.0 V chip bias_third reads 268 ns, the least margin of the four chips over the 250 ns of the row.

## New chips signed off by one command

These chips have no views in views/, so `make signoff CHIP=NAME` judges the LEF of each one's own build (`-D views=built`). Each was run from a clean clone of the commit named, with an empty HOME and the chip file copied into chips/, held to two cores (cs100_p400_r20, cs180_p600_r30, cs68_p150_r150 side by side) or four. The chip files of the first three are in tests/cases/chips27/, each the reference chip with the values named.

| Chip | Commit | Verdict | Worst figures | sha256 of report.json |
|---|---|---|---|---|
| env_cs068_a1p0_3p0 (tests/cases/envelope/) | 916083f | SIGNOFF PASS, seven faults caught | gain error -2.382% at 4.5 V, nonlinearity 0.418% FS, reset 0.215 mV, droop 0.402 mV, pedestal 0.324 mV, settling 128.8 ns at 4.5 V, recharge 0.303 mV, offset -8.27 mV, area 11023 um2 | 7b4a7ce787a67dbe066a2c25c9935c73dd8e82af51b8fa445cecdf2456bdf8c9 |
| cs100_p400_r20 (400 ns pulses at 20 kHz) | b6e925b | SIGNOFF PASS, seven faults caught | gain error -2.276%, nonlinearity 0.509% FS, reset 0.244 mV, droop 0.277 mV, pedestal 0.289 mV, settling 111.0 ns (132.7 ns at 4.5 V), offset over 40 samples -7.55 mV, area 10614 um2 | 744a3da6ae0bdcbca711ae9f86989ebb247d4b1a8fe441278a2b870683667a85 |
| cs180_p600_r30 (C_S 180 pF, 0.6 to 3.3 pF, 600 ns at 30 kHz) | b6e925b | SIGNOFF PASS, seven faults caught | gain error -2.233%, nonlinearity 0.217% FS, reset 0.159 mV, droop 0.262 mV, pedestal 0.135 mV, settling 100.0 ns (120.1 ns at 4.5 V), offset -8.05 mV, area 10895 um2 | 01e3fb49badd4636e44ace891d6aa270f0fcb1d1a8ac509d705dced28782baa2 |
| cs68_p150_r150 (C_S 68 pF, 1 to 3 pF, 150 ns at 150 kHz) | b6e925b | SIGNOFF PASS, seven faults caught | gain error -2.095%, nonlinearity 0.429% FS, reset 0.326 mV, droop 0.656 mV, pedestal 0.565 mV, settling 94.1 ns, quiescent 52.6 uA, offset -6.38 mV; the area stretch row misses at 16034 um2 | d2dbd7781709f95d06fb4f0c4b16b61f743a940c453f0f543e20c23acb9b7d1a |
| env_ref_p0500_r050 (tests/cases/envelope/, the reference chip at a 500 ns pulse) | b6e925b | SIGNOFF PASS, seven faults caught | gain error -2.250%, nonlinearity 0.507% FS, reset 0.273 mV, droop 0.276 mV, pedestal 0.267 mV, settling 111.5 ns (133.4 ns at 4.5 V, where it read 257.3 ns before step 6 sized for 250 ns), offset -6.58 mV, area 10441 um2 | 3a6294aa6118e88dfa1876c7ecf214c03d612ba6736e9d8342d949b4c5e3481d |

On commit af21626 the first three read every row, and the 400 ns chip its offset over all 40 samples, but the faults check failed: a fault that drew M5 thirty times wider was not caught on the 400 ns and 600 ns chips (0.782 mV of droop on the first), and bias_third was not caught on the 150 ns chip. The first is out of the fault list and in signoff/pending, and bias_third now cuts the current in proportion to a pulse under 250 ns (design review rows Y7 and Y10).

## Envelope chips signed off outside CI

doc/envelope.md lists what the sizing makes of every grid chip. Two chips other than ref and cs47 were signed off once, each in a clone of the commit named with its chip file copied into chips/, with `signoff run signoff/dacea.toml -D variant=NAME` held to cores 2 to 7.

| Chip | Commit | Verdict | Sizes | Worst figures |
|---|---|---|---|---|
| env_cs100_a1p0_2p0 (C_S 100 pF, 1 to 2 pF) | fb7dee4 | SIGNOFF PASS, six faults caught | M2 115.32/0.5, M3 35.04/3, M1 2.07 um | gain error -1.640% (ss, 125 C), nonlinearity 0.154% FS, reset 0.047 mV, droop 0.487 mV, pedestal 0.168 mV, settling 79.9 ns, recharge 0.515 mV (ss, 125 C), offset -7.19 mV, area 9109.8 um2 |
| env_ref_p0500_r050 (the reference chip at a 500 ns pulse) | fb7dee4 | SIGNOFF PASS, six faults caught | M2 8.86/0.5, M3 6.37/0.6, M1 1.88 um, followers 2.75 uA | gain error -1.312% (ss, -40 C), nonlinearity 0.508% FS, reset 0.270 mV (ss, 125 C), droop 0.402 mV, pedestal 0.323 mV, settling 202.8 ns, recharge 0.369 mV, area 5738.5 um2; the offset stretch row misses at -10.35 mV |

Both also passed on commit 851002d, before the benches took gear, with each figure within 0.03 mV, 0.03% or 0.1 ns of these. Earlier runs of the same chips found two faults of the block, both mended before the runs above:

- On commit 0838081 the droop bench of env_cs100_a1p0_2p0 stopped with "timestep too small" at the first R edge at ss, 125 C, so the droop row had no value (SIGNOFF FAIL). The droop bench integrates with gear from commit d5b1adf on, and every bench from the commit after 851002d on (design review row C7). With a fixed 50 fF on VA the same chip's recharge read 0.761 mV of 1 mV.
- On commit d5b1adf env_ref_p0500_r050 failed the reset row on its extracted block, 1.130 mV at ss, 125 C against 0.174 mV on the schematic (SIGNOFF FAIL). Its reset time constant was 106 ns extracted against 69 ns on the schematic, because Magic's resistance extraction put about 90 ohm between each pin and the small reset switches (design review rows C6, C9 and L2). With odd contact columns (commit fe5b15b) it reads 0.269 mV.

The 100 ns pulse chip env_ref_p0100_r050 (M2 163.71/0.5, M3 119.4/3, M1 11.04 um, followers 137.9 um at 13.75 uA, C_H 57 fF set by the droop) fails sign-off on commit 851002d, before the benches took gear. Its spec stage took 1806 s on six cores. The droop row reads 2.011 mV at ss, 125 C against the 2 mV limit, where step 5 sized C_H for a third of the limit at the leakiest corner and predicts 0.32 mV. The static bench stopped with "timestep too small" at the first R edge at three corners, so the gain and nonlinearity rows have no value there, and the area is 19548.7 um2 against the 15000 um2 stretch row. Its runs on commits 0838081 and d5b1adf were stopped after 22 and 14 minutes in the spec stage. It was not run with the gear benches.

## Mismatch and run time

`make mc CHIP=cs47` on commit 4e777b9 (the block of fb7dee4), held to cores 2 to 7 with `taskset -c 2-7` while the faults of an envelope chip's sign-off shared them, gave 0.483 mV for the largest pedestal over 300 samples (tt, sample 93) and -8.14 mV for the offset at 3 sigma over 300 samples, in 11 min 29 s. A first run on commit 0838081, before the VA node, the contact columns and gear, gave 0.562 mV (sample 77) and -8.13 mV in 8 min 33 s. The reference chip's figures of commit 719c38a, 0.539 mV and -8.53 mV, are from the first design and were not run again.
