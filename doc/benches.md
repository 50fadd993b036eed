# Bench run time

Every transient bench runs two warm-up pulses and the measured pulse, with a 1 ns step limit where the block switches and ngspice's own limit of a fiftieth of the run in the tracks. Up to commit 93ec659 the 1 ns limit ran on for two pulse widths past every H fall, warm-up pulses included, and the droop bench kept it from time zero up to its hold, through both 20 us tracks. Each of the eight actuator values of the static bench had a run of its own, and so had each of the settle bench's two steps.

Since commit 923f801 the step limit covers each pulse from 20 ns before H rises to its end. Only the settle bench, which reads the output after H falls, keeps the two pulse widths past the H fall of each measured pulse, and the model check keeps them past every measured pulse. The droop bench takes the same limits up to its hold, so at tt it takes 1117 time points where it took 22589.

Since commit f20f4c8 two benches run in one transient each:

- The static bench measures a staircase. The first actuator value has the two warm-up pulses and its measured pulse one period later. Each later value is reached at the instant where the next pulse would start: a step capacitor at 0 V joins VB, which leaves the charge of the VB node as it was, and the value's own measured pulse follows after the warm-up spacing. The values only rise, because a capacitor that left VB would take its charge with it. A staircase whose values do not rise is refused when the deck is rendered.
- The settle bench steps the actuator up in the middle of the reset phase of its first measured pulse and down in the middle of the reset phase of the next, and reads each step from its own H fall to its own sampling instant. The step down now starts from the track that the step up left, where a run of its own started from warm-up pulses at actuator_max.

Every instant of a deck is written to twelve digits. Before commit f20f4c8 the instants were written to six, so past 10 us an edge could sit up to 0.05 ns from where the timing put it (design review row V7).

## Measurement windows

Every window that a bench averages or searches, and every instant that it reads, lies in a segment with a 1 ns step limit, whatever the chip's pulse and rate. The windows and instants inside a pulse always did. The offset and quiescent windows, the last 500 ns of the track before the measured pulse, the static bench's sampling instants and the settle bench's last one lie in the coarse tracks, so each now gets a fine segment of its own from at least 10 ns before it. The droop bench is stepped at 1 ns again from 20 ns before R falls at the end of its hold, where the droop is read, to the end of the run. Before this, ngspice averaged the offset over whatever points fell in its window, and on a chip of 400 ns pulses at 20 kHz (tests/cases/chips27) the coarse limit of 1042 ns stepped over the whole window, so the offset row read nothing in all 40 samples on the schematic of commit 1e0aa81.

ngspice has only two step limits within one transient, tstep and a fiftieth of the run, so a window gets 1 ns rather than a fiftieth of its own length. Stops inside the window would cost fewer points, but ngspice does not keep them reliably. After a resume it drops every breakpoint that an accepted point comes within minbreak of, and minbreak is the step limit times 5e-5, which is 9 ns in the coarse tracks of a 9 ms run. A dropped stop makes every later toggle of the run come one segment late.

A reading's own segment is a whole number of steps and a half long. Its first stop is met exactly, and whole 1 ns steps from there reach the last stop a rounding short of it. ngspice then drops that breakpoint, while the stop, which compares times within 3 ulps, is missed. A small RC deck of our own with stops at 1000 us and 1000.1 us in a 9 ms run stepped at 1 ns to its end (8 million points), and with the second stop at 1000.1005 us it met both.

The cost was measured with `signoff sim` of each bench on the extracted reference block of one build, with the benches of commit 1e0aa81 and the new ones running at the same time on cores 2 to 7 with `-j 1`. The estimates are those of the decks' own lines, and the points are the mean of ngspice's rows over the bench's runs (40 samples of the offset, the nine corners and four low-supply points of the others). Every figure stayed within 1.4e-6 of its old value.

| Bench | Estimate before | Estimate after | Points before | Points after | Seconds before | Seconds after |
|---|---|---|---|---|---|---|
| offset, 40 samples | 589 | 1098 | 808 | 1318 | 99.7 | 125.3 |
| quiescent | 589 | 1098 | 798 | 1308 | 34.8 | 39.3 |
| droop | 790 | 879 | 1112 | 1185 | 36.4 | 36.0 |
| static | 2749 | 2833 | 4004 | 4140 | 91.0 | 93.3 |
| settle | 2118 | 2129 | 2570 | 2581 | 66.6 | 68.3 |
| reset, recharge, pedestal | 858 | 858 | | | | |

The reset, recharge and pedestal decks are unchanged, because all of their readings lie inside the measured pulse.

## The staircase's memory

The settle bench shows that the output after an actuator step carries about 0.2% of full scale of the pulse before it, which the nonlinearity row cannot afford. A staircase keeps its memory off the output in two ways: the measured pulse resets VA and VB before it reads them, and the step capacitor moves VB to the divider's value at the new actuator, off only by the difference between the charge that M3 injected and leaked at the two values. That difference is 1.1 mV at ss, 125 C from actuator_min to actuator_max of the reference block, and it reaches the output only through the hold node's share of VB when H falls, about 0.15% of it.

Before choosing the staircase, the output less the divider's own value (VA - VB at the sampling instant) was compared at each actuator value and each corner, staircase against eight separate runs of the old bench on one GDS of the reference block. It agreed within 1 uV at every point, and within 10 uV where the values above 0.1 V are printed in steps of 10 uV. The divider itself moved by up to 12 uV at the second to the sixth value, in a sense that changes with the corner (10 uV higher at tt, 12 uV lower at ss, 125 C), and the output followed it. That is the solver's sensitivity at VB, not memory reaching the output, and it is what moves the nonlinearity by up to 1% in the comparison below. The first value, which is reached as every bench's is, moved by nothing.

## Figures

The old benches (those of commit 93ec659, with each instant written to twelve digits so that only the structure of the benches differs) and the new ones ran on the reference block of one GDS, with `signoff sim` on four cores each at the same time: every bench at the nine corners of signoff/dacea.toml and at 4.5 V at the four corners where a row names it, the recharge at 4.5 V at five, and the pedestal and offset rows over 40 mismatch samples at tt. That is 147 figures. tests/test_benches.py holds the two runs' values (tests/cases/bench_speed/) to 1% of each old figure plus one printed digit of the droop rows, and shows that a figure moved by 2% or by a factor of 2 either way is seen.

| Row | Largest move, new against old | Where |
|---|---|---|
| nonlinearity | +0.997% (0.507167 against 0.502158 %FS) | tt_plow |
| gain_error | -0.317% (-1.98155 against -1.97529%) | tt_plow |
| settling | -0.268% (106.045 against 106.33 ns) | ss_hot |
| droop | -0.280% (0.356 against 0.357 mV, one printed digit) | ss_hot |
| pedestal | -0.023% | ss_hot |
| pedestal_mismatch | -0.013% | tt, sample 18 |
| recharge, reset, quiescent | 0.005% or less | |
| offset | 0.0001% | tt, 40 samples |
| settling_low_supply | -0.287% (133.373 against 133.757 ns) | ff_hot_phigh |
| droop_low_supply | +0.518% (0.194 against 0.193 mV, one printed digit) | ss_cold_plow |
| gain_error_low_supply | -0.148% | ff_hot_phigh |
| nonlinearity_low_supply | +0.069% | ff_hot |
| pedestal_low_supply | +0.020% | ff_hot_phigh |
| recharge_low_supply, reset_low_supply, quiescent_low_supply | 0.0001% or less | |

The seconds of each bench are the sum over its runs, from each run's deck to its log, in the same two runs.

| Bench | Runs | Old, s | New, s |
|---|---|---|---|
| static | 13 | 529 | 127 |
| droop | 13 | 448 | 43 |
| settle | 13 | 127 | 78 |
| reset | 13 | 119 | 75 |
| recharge | 14 | 59 | 37 |
| pedestal | 13 | 54 | 40 |
| quiescent | 13 | 50 | 34 |
| pedestal, 40 samples | 40 | 191 | 139 |
| offset, 40 samples | 40 | 145 | 98 |

## The pedestal over the actuator range

The pedestal bench runs the block from its warm-up pulses three times, at actuator_min, the middle of the range and actuator_max, and its post script takes the largest differential step of the three. Up to commit 4b2fe40 it ran at actuator_max alone, which is the worst value of the second chip but the least of the reference chip.

To choose the values we ran a study deck with one run of the same bench at each of the static bench's eight actuator values, on the extracted blocks of commit f20f4c8 at the nine corners of signoff/dacea.toml. For the reference chip the step falls with C at every corner, so actuator_min is the worst. For the second chip it rises with C and actuator_max is the worst, with its least at 1.14 pF at ss, 125 C and at ff, 125 C with the passives high. The worst therefore lies at an end of the range on both chips, and the middle value is run because the row names it.

| Chip | Corner | At actuator_min, mV | At actuator_max, mV | Worst at, pF | Least at, pF (mV) |
|---|---|---|---|---|---|
| ref | tt | 0.480 | 0.317 | 0.5 | 4 (0.317) |
| ref | ss_cold | 0.447 | 0.294 | 0.5 | 4 (0.294) |
| ref | ss_hot | 0.438 | 0.286 | 0.5 | 4 (0.286) |
| ref | ff_cold | 0.514 | 0.340 | 0.5 | 4 (0.340) |
| ref | ff_hot | 0.505 | 0.335 | 0.5 | 4 (0.335) |
| ref | ss_cold_plow | 0.530 | 0.349 | 0.5 | 4 (0.349) |
| ref | ff_hot_phigh | 0.421 | 0.281 | 0.5 | 4 (0.281) |
| ref | tt_phigh | 0.440 | 0.291 | 0.5 | 4 (0.291) |
| ref | tt_plow | 0.522 | 0.345 | 0.5 | 4 (0.345) |
| cs47 | tt | 0.117 | 0.230 | 2 | 1 (0.117) |
| cs47 | ss_cold | 0.116 | 0.221 | 2 | 1 (0.116) |
| cs47 | ss_hot | 0.105 | 0.178 | 2 | 1.14 (0.091) |
| cs47 | ff_cold | 0.153 | 0.276 | 2 | 1 (0.153) |
| cs47 | ff_hot | 0.131 | 0.243 | 2 | 1 (0.131) |
| cs47 | ss_cold_plow | 0.158 | 0.286 | 2 | 1 (0.158) |
| cs47 | ff_hot_phigh | 0.109 | 0.175 | 2 | 1.14 (0.098) |
| cs47 | tt_phigh | 0.105 | 0.199 | 2 | 1 (0.105) |
| cs47 | tt_plow | 0.141 | 0.265 | 2 | 1 (0.141) |

The three values could also run as a rising staircase in one transient, as the static bench does. With the step capacitor joined in the track after each measured pulse, the second chip's actuator_max read up to 0.9% under its own run (0.1735 against 0.1750 mV at ff, 125 C with the passives high), because the pulses before it had run at another value. With two pulses at each new value before the measured one it agreed within 0.22% at the five corners where we ran it (tt, ss_cold, ss_hot, ff_hot and ff_hot_phigh), but then it took 2479 time points against 2574 for three runs, so the bench keeps three runs of its own.

## Sign-off time

`make signoff` of each chip, old and new, from a clean clone with an empty HOME, each held to two cores with `taskset` and timed with `/usr/bin/time -v`. The four runs started together on 2026-12-25 on an eight-core machine, each on two cores of its own (the old reference on cores 0 and 1), and nothing else ran until the last had ended. The old benches are those of commit 93ec659, with the level shifter's locked limits copied into the clone as the lock now holds them, and the new ones those of commit f20f4c8. Every run ended in SIGNOFF PASS with the six faults caught; the spec and faults seconds are those that signoff printed.

| Benches | Chip | Cores | Wall, s | Spec, s | Faults, s | sha256 of report.json |
|---|---|---|---|---|---|---|
| 93ec659 | ref | 0, 1 | 978.2 | 688 | 281 | 55ab3deb3585a04fe5b4ae3491c2d0497fa012f231905898cb23d4f9c84b3292 |
| f20f4c8 | ref | 2, 3 | 406.5 | 260 | 138 | d6541f66327cb8e31962a000ad196e546f282b3dbdbf13230471c68e0f8df085 |
| 93ec659 | cs47 | 4, 5 | 944.7 | 661 | 276 | 8f03e8364a02b1003fca1a6d5779ff9150e7f652921948d239e3622d457e9860 |
| f20f4c8 | cs47 | 6, 7 | 397.1 | 252 | 136 | 6c243ac3db223df32dfc50c513c37e5c053b2eb80f99ebfc059ed476a2e0a6d4 |

The new benches take 0.416 of the old wall time for the reference chip and 0.420 for the second, so both take less than half of the old time. An earlier timing on cores 0 and 1 of the benches of commit 923f801, with the step limit changed and the staircase not yet built, gave 634.3 s against 1223.3 s for the reference chip (0.519, commit f6884be).

## Attempts that moved a figure

Each of these was run against the same old figures and kept out, because a figure moved past the 1% that the comparison allows.

- Warm-up pulses with no 1 ns limit: 202 s for every bench on three cores, but the reset row at 4.5 V and ss, 125 C read 0.3792 mV against 0.3835 mV (1.12%).
- A 1 ns limit only around the control edges of every pulse: the gain error at ss, 125 C moved from -1.879% to -1.975%, and the static bench took as long as before.
- 5 ns instead of 20 ns of fine steps ahead of H rise: 281 s for every bench, and the nonlinearity at ff, 125 C moved by 1.6%.
- The reset bench's two runs in one transient: the residual moved by -0.8% to -2.3% across the corners, so the reset bench keeps its two runs.
