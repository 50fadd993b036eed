Design review
=============

We keep one row for each case that a review found, whether the plan's first round, its second round,
the review of the R/D/H generator plan, the review of the signed-off reference block, the work
on the views, the faster benches, the review of commit 6fc7adb (rows W) or the new chips tried on commit
f6884be (rows Y). A case is closed only by the test or run named in its row. Severity is high where a
defective block could sign off, medium where a figure is read or reported wrongly or a check can
crash, and low where only the notes are wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - P1
     - Hold droop with transmission-gate hold switches and no hold capacitor: 12.7 mV at tt, 1.43 V at
       ff 125 C (schematic checks of the plan review).
     - high
     - M4 and M5 are PMOS only, off at VBUF, with the MIM hold capacitors CHA and CHB. Step 5 sizes
       C_H from the junction leakage of the device tables plus gmin.
     - droop row at five corners in ``signoff run``; the droop prediction against the bench is a
       listed miss in tests/misses.md (row T1)
   * - P2
     - Differential pedestal over 5 mV at the top of the actuator range (6.2 to 7.3 mV with minimum
       transmission gates, plan review).
     - high
     - The pedestal bench runs at actuator_max, and step 5 sizes the switches and C_H from the charge
       difference there. See R1 for the instant at which the row is read.
     - pedestal and pedestal_mismatch rows; m4_tenfold fault; pedestal prediction in
       tests/test_agreement.py
   * - P3
     - C_P from summed C elements misses the junction half.
     - medium
     - islotune/parasitics.py measures C_P by an AC run at VB of the netlist that ``signoff extract``
       writes. See R3 for the state of the block in that run.
     - tests/test_parasitics.py, hand sum of junctions and wires within 0.7 to 1.4
   * - P4
     - VB drifts during the track from M3 leakage (cs47 at ff 125 C: 1.07 mV over 18 us against
       0.66 mV).
     - high
     - Step 3 takes the channel length of M2 and M3, and W2 > W3, from the off current at ff 125 C.
       Closed for the reference chip only. The second chip stops at step 3 and stands in
       signoff/pending.
     - settling row at five corners; drift prediction in tests/test_agreement.py
   * - P5
     - VB has no DC path, so an operating point leaves it anywhere from 0.6 mV to 2 V.
     - medium
     - Every transient runs two warm-up pulses before the measured one, and no bench sets .ic on VB.
     - tests/test_benches.py
   * - P6
     - The bias fault is not caught at a 20 uA follower current (settles in 100 to 229 ns at a tenth).
     - medium
     - Step 6 takes the least current that settles with a margin of 3 and predicts the settling at a
       tenth of it.
     - bias_tenth fault fails spec:settling; tests/test_sizing.py
   * - P7
     - The chip-file check accepts C_S = 40 pF with a 0.5 to 4 pF actuator, where equation (1) alone
       uses 1.20% of full scale.
     - medium
     - chip.py refuses a file whose equation (1) curvature uses more than half of the 1% budget, naming
       cs and actuator_max.
     - tests/test_chip.py
   * - P8
     - Reset injection when R falls moves VA and VB by 10 to 77 mV, and the reset row's instant was
       unstated.
     - medium
     - The reset row reads VB 1 ns before R begins to fall, the bench prints vb_injection_mv, and step
       2 predicts the offset that M3 leaves. That prediction reads 2.6 times the static intercept and
       stays a listed miss.
     - reset row; tests/misses.md
   * - P9
     - A ring check that finds the follower wells by their rings passes a deleted ring.
     - high
     - islotune/rings.py finds the wells from the follower devices and requires exactly two.
     - ring_deleted fault; tests/test_rings.py
   * - P10
     - The equation fault could run an installed copy of the equations.
     - high
     - Post scripts run as ``python3 -m islotune.measure`` from the project root and refuse a module
       from elsewhere.
     - equation_exchange fault fails spec:gain_error; tests/test_measure.py
   * - P11
     - CI could overrun at a fine time step (43 s for three periods at 0.1 ns).
     - medium
     - Benches step at 1 ns only around the pulses, and CI prints each stage's time. The budget for
       both chips stays open until the second chip is in CI.
     - tests/test_benches.py; the two-core time of ``.ci/run`` in doc/sizing.md
   * - S1
     - Second round: a reset bench that names no actuator value passes at 0.5 pF and misses at 4 pF
       (VB 0.028 mV against 0.195 mV, schematic at ss 125 C).
     - high
     - The reset bench holds C at actuator_max in every pulse for vb_residual_mv, and prints
       vb_injection_mv from a second run at actuator_min.
     - reset row at five corners; tests/test_benches.py
   * - G1
     - R/D/H generator plan: CI cannot hold three more sign-offs a chip at today's bench speed.
     - medium
     - Not built. The DACEA benches are to be sped up first.
     - open, next release (signoff/pending)
   * - G2
     - The generator's chain row has no defined start without RESET_N.
     - medium
     - Not built. The chain bench is to assert and release RESET_N.
     - open, next release (signoff/pending)
   * - G3
     - SAMPLE marks outputs that are not valid after a start.
     - medium
     - Not built. A VALID output is planned.
     - open, next release (signoff/pending)
   * - G4
     - A 10 ns gap breaks the reference chip's drift step (0.279 mV against 0.276 mV).
     - medium
     - Not built. Step 1 is to split the pulse in whole clock cycles with two gaps.
     - open, next release (signoff/pending)
   * - G5
     - R high with D low shorts VIN to VSS (about 1 mA at ss 125 C).
     - high
     - Not built. D is to be interlocked in the VBUF domain.
     - open, next release (signoff/pending)
   * - R1
     - The pedestal row read the held output 1 ns before R falls, where the reset feedthrough cancels
       the Hold step: 0.0757 mV at ff 125 C, while the step is 0.347 mV at its largest over the hold
       (extracted netlist of commit 81b1431).
     - medium
     - The pedestal and pedestal_mismatch rows read the largest step of VOUTP - VOUTN from its value at
       H rising, over the whole hold up to H falling.
     - tests/test_benches.py holds the window of the rendered deck. The rows now read 0.351 mV at
       ff -40 C and 0.440 mV over 40 samples (``.ci/run`` on commit 719c38a)
   * - R2
     - A weak M1 passes every row: with M1 cut from 2.08 to 0.42 um, VA is 377 mV short of VIN when H
       falls (schematic, ss 125 C) and the settling row still passes.
     - high
     - A recharge row of our own, \|VIN - VA\| 1 ns before H falls at actuator_max, at most 1 mV at
       every corner. Step 4 predicts it.
     - recharge row at five corners, worst 0.267 mV at ss 125 C; the m1_fifth fault fails it by 55
       to 415 mV (``.ci/run`` on commit 719c38a); recharge prediction in tests/test_agreement.py
   * - R3
     - C_P was measured with M5 on, so CHB (83 fF) was counted and the equation (2) offset printed as
       4.58 mV. CHB gives its charge back when H falls and adds no offset.
     - medium
     - C_P is measured in the hold state (H high, M5 off), and the hold node seen through M5 is
       printed apart.
     - tests/test_parasitics.py, including the equation (2) offset against the static bench's
       divider intercept at tt. C_P now reads 28.4 fF and its offset 0.937 mV (``islotune build``
       on commit 848542a)
   * - R4
     - Step 5 said that each branch's own step stays under 5 mV, while each output moves 9.5 mV by R
       falling and 12.0 mV by H falling at ff 125 C.
     - low
     - The claim is dropped. The single-branch term stays as a sizing rule, because removing it would
       shrink C_H, and its figure at typical is held against the bench's branch step.
     - tests/test_agreement.py, a listed miss in tests/misses.md (the model reads about half)
   * - R5
     - A binary chip file, ``cs = inf`` and ``cs = "1e999"`` ended in a traceback, and a vbuf of 4.7,
       5.1, 5.5 or 12 V in a device-table range line that named neither key nor step.
     - medium
     - Non-finite values and undecodable files are refused naming the key or file. vbuf is held to the
       5.5 V rating and every value to the tables' measured range, naming the key, and a table error
       inside a step names the step. ``islotune size`` swaps its folder in whole.
     - tests/test_chip.py
   * - R6
     - The benches take VBUF from signoff's {vdd}, so a chip sized at 4.8 V was signed off at 5.0 V.
     - medium
     - The chip file's vbuf is refused unless it is the sign-off supply of every corner.
     - tests/test_chip.py; README
   * - R7
     - In a random draw of design defects, a full scale doubled in islotune/equations.py widened the
       settling band to 2%, and sign-off passed every row (settling 82.2 ns, 91.1 ns on the same waves
       with the true band). Only tests/test_equations.py caught it.
     - high
     - The settle post script takes its 1% band from the run's own span, the output after the step up
       less that after the step down, and refuses a span that does not rise.
     - tests/test_measure.py, with the equation module's full scale replaced. Settling reads 91.7 ns
       at ss 125 C (``.ci/run`` on commit 719c38a)
   * - R8
     - The review lived in two files and two folders.
     - low
     - This table is the one review table, and every note is in doc/.
     - none needed
   * - R9
     - The sizing note gave eight figures without the run that made them, and one (8.36 mV) matched
       no named run.
     - low
     - Each was rerun on commit 30e5c5e and replaced by that run's figure, named with its command.
       None of the eight came out as written.
     - doc/sizing.md
   * - L1
     - The m4 of the VB track beside M3's via2 array has no via3, so it floats (0.70 fF to VB in the
       extracted netlist of commit 719c38a) and the m3 under it carries the reset current alone. The
       VA track has no such piece, so the branches differ there.
     - medium
     - A stacked track that leaves no gap for a via3 patch takes its via3 on the via2 array of its bus.
       The cs47 block had the same piece, as did env_ref_p0500_r050.
     - tests/test_layout.py, for both chips
   * - L2
     - The extracted M3 drains met VB through 90 ohm on the reference block, and on small switches
       every M2 and M3 terminal met VA, VB or VSS through 91 to 97 ohm. Magic's resistance extraction
       runs the current along a drain column's diffusion when the middle of the gate edge falls between
       two licon cuts, which is the case for every column of an even number of cuts. On
       env_ref_p0500_r050 signoff read the reset residual at 1.130 mV at ss 125 C (limit 1 mV, commit
       d5b1adf).
     - high
     - islotune/layout.py sets the generator's diffusion contact coverage of M1, M2 and M3 so that a
       column of four or more cuts has an odd number, with one centred on the finger. Each terminal
       now meets its port through 22.5 ohm at most, and signoff reads 0.269 mV (commit 851002d).
     - tests/test_layout.py, for both chips; doc/layout.md
   * - T1
     - The agreement tests held the gain within 0.02 and pedestal, drift and droop within a factor of
       3, so a flipped sign or a factor of 2 in a prediction passed (test review of commit 81b1431).
     - medium
     - The follower's gain error is held within 0.8 to 1.25 of the static bench's slope of VOUTP -
       VOUTN against VA - VB (-1.01% against -0.91% at tt), drift and pedestal within 1.5, settling
       and the reset residual as bounds within 2 and 2.5. Against the whole static bench the gain
       error misses (-0.38%, because VA - VB itself rises 0.54% faster than equation (1)), and so does
       the droop (0.348 against 0.70 mV, about 2 pA at the hold node that step 5 does not model).
     - tests/test_agreement.py; three listed misses in tests/misses.md
   * - T2
     - The quiescent current, reset residual, injection offset, q3, R fall excursion and the corner
       current of the settling prediction were compared with nothing (test review).
     - medium
     - Quiescent current within 5% of the bench at tt, and step 7's current at the least corner and
       at ff 125 C within 5% of the bench. q3 against the drawn M3's gate charge in ngspice within 5%.
       Hand values for the injection offset, excursion and intercept. The least corner current is
       picked in both orders. The excursion against the reset bench misses (595 against 249 mV).
     - tests/test_agreement.py, tests/test_sizing.py; one listed miss
   * - T3
     - Only R_on W and the follower's V_SG were compared with a direct ngspice run, and the table
       check had no test (test review).
     - medium
     - One direct ngspice point per table kind at a corner other than tt, within 1 to 3%, and a
       corrupted point for each rule of the table check. The channel charge table holds the model's
       qg, without the overlap charge that its docstring promised, and reads 0.57 (nfet) and 0.81
       (pfet) of the charge through the gate. Not mended, because steps 2 and 5 read it.
     - tests/test_devices.py; one listed miss in tests/misses.md
   * - T4
     - Picks that no test could fail: the headroom corner, the D inverter width, the transmission
       gate's R_on W, the drift pair, the hold width search, the recharge residual and pedestal
       corners (test review, and the Factor-of-2 run of the test repairs).
     - medium
     - Two-corner stubs in both orders, a 300 times gate for the inverter width by hand, the
       transmission gate against an ngspice run of M1 at its size (within 3%), the drift pair by hand,
       and the list searches now sort their lists, so that the order written does not matter.
     - tests/test_sizing.py
   * - T5
     - Actuator ends a float step apart were refused under cs with a numpy warning, and vin at or
       over a vbuf that is the sign-off supply was charged to vbuf (test review).
     - low
     - The range is compared as the benches write it and charged to actuator_max. vin is named
       when vbuf is the supply. Every key has a zero, negative and just-inside case.
     - tests/test_chip.py
   * - T6
     - A static file with vin of 1e-300 V crashed the post script with LinAlgError and put LAPACK
       text on the figures' stdout. A zero full scale was not refused.
     - medium
     - The fits run on values scaled to 0 to 1, a zero full scale and a figure that is not finite
       are refused, and each input bound has a case just past it and just inside it.
     - tests/test_measure.py
   * - T7
     - ``pytest.approx`` adds an absolute tolerance of 1e-12, which passed every comparison of a
       femto- or picoscale value (a hold leakage at the wrong corner passed its hand value).
     - medium
     - Every comparison of a small SI value gives ``abs=0.0``.
     - Factor-of-2 run of the test repairs, 76 planted changes on copies of commit 12139b0
   * - T8
     - Three planted changes passed every test (a first factor-of-2 run on commit 2922dd2): the
       settling at a tenth of the current read at a twentieth, the single-branch step taken at the
       corner of least charge, and the hold capacitor's rule named by the least need.
     - low
     - The settling at a tenth by hand, the single-branch step's corner in both orders, and the
       rule that sets the hold capacitor in three cases, one set by each rule.
     - tests/test_sizing.py; Factor-of-2 run of the test repairs
   * - C1
     - Sizing step 3 stopped for the second chip (0.183 mV of drift at L = 2 um and k = 3 against
       0.165 mV). With k listed to 8 it sized with 1% in hand and a predicted excursion of 1197 mV.
     - high
     - The reset takes three quarters of the pulse, M2 the shortest channel, and step 3 solves k at
       every M3 length up to 4 um for 0.8 of the drift budget and takes the least channel charge
       (doc/sizing.md, recorded attempts 1 to 7).
     - tests/test_sizing.py; ``signoff run`` of both chips in ``.ci/run``
   * - C2
     - The VA parasitic of 0.3 pF in steps 2 and 4 was ten times the extracted VA (32.6 fF for the
       reference chip, 26.5 fF for the second, at tt with M1, M2 and M4 off), and the second chip's
       recharge prediction read 2.9 times its extracted bench. A fixed 50 fF then left the envelope
       chip env_cs100_a1p0_2p0 (M2 115 um, 100.4 fF on VA) at 0.761 mV of the 1 mV recharge row.
     - medium
     - 20 fF plus 0.74 fF per um of M2, over the three extracted blocks. The excursion prediction of
       the reference chip then reads 2.4 times its bench (2.8 before the benches took gear), which
       the 0.3 pF had hidden.
     - tests/test_agreement.py for both extracted blocks; tests/test_sizing.py against the three
       extracted figures; the excursion is a listed miss
   * - C3
     - Step 1 read its reset share as a default argument, so a changed ``RESET_SHARE`` never reached
       it (found while recording the attempts).
     - low
     - The share is read when the step runs.
     - tests/test_sizing.py
   * - C4
     - The reset prediction reads 2.57 times the second chip's bench (window 2.5), because its slow
       mode starts at about a sixth of the equal-switch estimate when M3 is 3.8 times as resistive as
       M2.
     - medium
     - None yet. The prediction stays an upper estimate of the residual, which the step sizes for.
     - tests/test_agreement.py, a listed miss in tests/misses.md
   * - C5
     - The transmission gate's R_on from the tables reads 4.7% over an ngspice run of the drawn
       3.9 um M1 (window 3%). On the earlier 2.08 um M1 it agreed within 1.1%.
     - low
     - None. The table reads high, so M1 is wider than it needs to be.
     - tests/test_sizing.py, a listed miss in tests/misses.md
   * - C6
     - The extracted reset residual of the reference chip was 0.471 mV at ss 125 C against 0.175 mV on
       the schematic bench of the agreement tests, and step 2 predicts 0.333 mV. The R network of the
       extracted block put 90 ohm between the VB pin and M3's drains (10.8 ohm on the VA side), almost
       all of it in two resistors onto the drain terminal, in series with R_on2 + R_on3 of 335 ohm.
     - high
     - Mended by row L2, odd contact columns on the switches. VB now meets M3's drains through 12.2 ohm,
       and the row reads 0.295 mV (CI of commit fb7dee4). About 40 ohm of wiring stays in the reset
       loop, which step 2 does not model.
     - tests/test_layout.py; reset row of ``signoff run``
   * - C7
     - The droop bench stopped with "timestep too small" at the first R edge at ss 125 C on the
       extracted env_cs100_a1p0_2p0 block (signoff run of commit 0838081 outside CI), so its droop
       row had no value and the chip failed sign-off. With odd contact columns (row L2) the static,
       reset and settle benches of cs47 stopped the same way in CI (commit 851002d).
     - high
     - Every bench integrates with gear (templates/benches/parts.j2). On the failing cs47 reset deck
       gear gives 0.18662 mV where the trapezoidal rule gave 0.18665 mV before it stopped in the
       second run.
     - ``signoff run`` of both chips in ``.ci/run``; tests/test_benches.py allows that one option
   * - C8
     - The envelope chip env_ref_p0100_r050 (100 ns pulse, M2 163.7 um, M3 119.4/3 um, followers
       137.9 um at 13.75 uA, C_H 57 fF) fails sign-off on commit 851002d. The droop row reads 2.011 mV
       at ss 125 C (limit 2 mV), where step 5 sized C_H for a third of the limit and predicts
       0.32 mV, and the static bench stopped at
       three corners with the trapezoidal rule. Its spec stage takes 30 minutes on six cores.
     - high
     - None yet. Why the droop reads three times the step's figure on this chip was not traced. It
       stands in signoff/pending, and the chip was not run again with the gear benches.
     - signoff run of env_ref_p0100_r050 outside CI (doc/sizing.md)
   * - C9
     - The envelope chip env_ref_p0500_r050 failed the reset row on its extracted block, 1.130 mV at
       ss 125 C against 0.174 mV on the schematic (signoff run of commit d5b1adf outside CI). Its
       reset time constant was 106 ns extracted against 69 ns on the schematic, with about 92, 91 and
       94 to 104 ohm between the VB, VA and VSS pins and the switch terminals.
     - high
     - Mended by row L2. The chip signed off on commit 851002d with 0.269 mV.
     - signoff run of env_ref_p0500_r050 outside CI (doc/sizing.md)
   * - X1
     - Slow transistors at -40 C with VBUF = 4.5 V: the followers lose their current sources. On the
       extracted reference block of commit 81b1431 VOUTP sat 33 to 38 mV under VBUF with M8 in triode,
       and the gain error read -18.9% (passives high) and -27.0% (passives low), the nonlinearity
       3.33% and 3.76% FS. V_IN + V_SG of the 2 um follower was 3.3 + 1.16 to 1.20 V.
     - high
     - Step 6 tries every follower length and takes the least gate area that leaves M8 three times
       its V_dsat at 0.9 vbuf at every corner, so the followers are 199.8/0.5 at 4.48 uA. The step
       reports the least VBUF of each corner (4.34 V at ss, -40 C). The attempts at L = 2 um are in
       doc/sizing.md. The crossings study gives -1.95% and -1.96% at 4.5 V for the reference chip,
       and the gain error holds from 4.3 V (passives high) and 4.4 V (passives low).
     - gain_error_low_supply and nonlinearity_low_supply in ``signoff run``; the headroom tests of
       tests/test_sizing.py; tests/test_agreement.py, least VBUF against the static bench at ss,
       -40 C; doc/crossings.md
   * - X2
     - At VBUF = 4.5 V the nfet half of M1 has 1.2 V of gate drive and the 3.89 um M1 of the reference
       chip left VA 1.03 to 2.12 mV short of VIN at ss -40 C, tt and ff 125 C, against the 1 mV
       recharge row (signoff sim on the working tree of commit 9d7114d).
     - medium
     - Step 4 takes R_on at the slower of 5.0 V and 4.5 V, which is 4.5 V at ss, 125 C, and M1 grows
       to 6.28 um (3.16 um for the second chip). The device tables measure R_on from 1.0 V of gate
       drive. The recharge then reads at most 0.295 mV and 0.338 mV at 4.5 V (doc/crossings.md).
     - recharge_low_supply row; tests/test_sizing.py, the transmission gate at both supplies;
       tests/test_agreement.py, the recharge at tt and 4.5 V on the extracted blocks
   * - X3
     - The passives at the other extreme of their transistors' corner (ss -40 C with the passives
       low, ff 125 C with them high, tt with them high and low) were never simulated, in CI or out.
     - medium
     - The four corners are corners of signoff/dacea.toml, so every row runs there in CI at 5.0 V,
       and the rows NAME_low_supply repeat every bench's rows at 4.5 V at ss, -40 C and ff, 125 C
       with the passives at both extremes. Every row holds there for both chips. The settling is
       slowest at ff, 125 C with the passives high (133.7 ns at 4.5 V) and the quiescent current
       largest at ss, -40 C with them low (31.7 uA).
     - ``signoff run`` of both chips; doc/crossings.md, run R1 of each chip
   * - X4
     - The mismatch rows at 4.5 V are not in CI. Their 40 samples at the typical corner took the
       reference chip's spec stage to 1017 s on two cores (``signoff run`` of the working tree of
       commit 220723b with the crossing rows and them), against 906 s without them in CI of commit
       ef38b4d. The crossing rows need that time more.
     - low
     - None in CI. The crossings study runs both at tt and 4.5 V: offset -8.30 mV and -7.46 mV at
       3 sigma, largest pedestal 0.448 mV and 0.369 mV.
     - doc/crossings.md, run R2 of each chip
   * - X5
     - The chip checks let vin go up to vbuf, while the block must keep its rows at 0.9 vbuf, and the
       M1 nfet gate drive at the low supply could fall outside the device tables and stop step 4.
     - medium
     - vin must be under 0.9 vbuf, charged to vin at the sign-off supply, and the gate drive and
       well bias of M1 at the low supply are checked against the tables like the others.
     - tests/test_chip.py, cases just past and inside each bound
   * - X6
     - Below about 4.3 V at ss, -40 C the outputs are pinned near VBUF, and the droop bench reads
       0 to 0.03 mV at 3.9 to 4.1 V, so a row can hold there only because the outputs no longer move.
     - low
     - The crossings note gives each row's least VBUF and, for the block, the greatest of them,
       with that caveat. No row of CI runs below 4.5 V.
     - doc/crossings.md; tests/test_crossings.py, the block's least VBUF
   * - X7
     - With the 199.8/0.5 followers, their 63.49/2 sources, the 254.02/2 mirror and the 6.28 um M1,
       every bench runs about three times longer on the extracted block than on that of commit
       fb7dee4 (static 87 s and droop 80 s a corner on one core). ``.ci/run`` of commit 91a1dd0 on
       a clean clone, held to two cores, passed but took 4424 s: 335 s for pytest, 2118 s for the
       reference chip's ``signoff run`` (1448 s spec, 669 s faults) and 1946 s for the second
       chip's. A sign-off of the second chip shared the machine's other cores for the first 26
       minutes.
     - high
     - The benches take KLU (``.option klu``) in place of ngspice's default sparse solver. On the
       extracted reference block the static bench at tt took 5.8 s against 14.5 s for one actuator
       value, with the same iterations, time points and figures to seven digits. ``.ci/run`` of
       commit ef38b4d, with every row at the four crossing corners as well and every bench's rows
       at 4.5 V, took 2888 s held to two cores: 191 s for pytest, 1322 s and 1351 s for the two
       chips' ``signoff run``.
     - ``.ci/run`` of commits 91a1dd0 and ef38b4d (doc/sizing.md); tests/test_benches.py holds a
       bench to the integration method and the solver, so that no tolerance is loosened
   * - V1
     - The port list was written in four places (signoff/dacea.toml, islotune/layout.py, the netlist
       template and the benches' instance), so a port added or moved in one of them would give a
       symbol or LEF of another order than the netlist, which no locked row reads.
     - medium
     - One port table (islotune/ports.py) renders the subcircuit line, the benches' instance, the
       order of the layout's labels (and so of the LEF pins), the symbol and the README's table.
       The build stops where the LEF's pins, their direction or their use differ from it.
     - tests/test_ports.py (sign-off configuration, netlist, benches, README); tests/test_layout.py
       (LEF pins, a swapped and a shortened list); tests/test_symbol.py (xschem netlist of a
       testbench, and a symbol with VA and VB swapped)
   * - V2
     - A subcircuit symbol without a schematic of its own makes xschem write an empty ``.subckt``
       of the block into the testbench's netlist, which clashes with the block's netlist when a chip
       team includes it.
     - low
     - The symbol's spice_sym_def includes the netlist of the same name from the symbol's folder,
       so the netlist is committed in views/ beside the symbol and the LEF.
     - tests/test_symbol.py, which keeps the netlist out of the testbench's folder so that the pin
       order comes from the symbol alone; ``rebuilt`` in ``signoff run``
   * - V3
     - Six of the ten LEF pins reach no edge of the block (VBUF, VSS, VA, VB, VOUTP, VOUTN), and
       VBUF lies on met1 and met2 only, on the p-row ring, so a router must reach it from above
       through the gaps that the met3 and met4 obstructions leave. Found by reading the pin
       rectangles of views/dacea_ref.lef against its SIZE.
     - low
     - None in the views work. VSS, VA, VB, VOUTP and VOUTN have met4 in their pins, which a met5
       route reaches with one via. VBUF keeps its met1 and met2 pin until a met3 strap is drawn
       for it, which the assembly of the next release needs, because it joins VBUF to more blocks.
     - signoff's ``lef`` check passes (pins on their own nets, every metal under PIN or OBS); pin
       access is not judged there or by a test of ours
   * - V4
     - The build's own LEF check stopped the va_vb_short fault's build, because Magic merges the
       shorted VA and VB into one pin, and signoff counts a fault whose build fails as no catch
       (``.ci/run`` of commit f114f06, the reference chip's faults check).
     - medium
     - ``islotune build --no-extraction``, which the fault's build uses for a layout that is meant
       to fail LVS, writes such a LEF with a note instead of stopping, so that lvs judges the
       layout. Every other build still stops on it.
     - tests/test_layout.py, a LEF without VB noted under --no-extraction and refused otherwise;
       the faults check of ``signoff run``, va_vb_short caught by lvs
   * - V5
     - In the behavioural model, once i_droop is not zero, a held output falls as if 1 pS drained
       its hold node to VSS, which the Verilog-A does not write. In the model's droop bench at ff
       and -40 C the output falls by 0.68 mV over the 20 us, less 0.21 mV for each pA of i_droop,
       and not at all with i_droop at 0. The cause was not found. A separate run showed that it is
       not gmin on the OSDI nodes.
     - low
     - The droop fit runs the model's own droop bench and corrects i_droop once by what it shows,
       so every card gives its run's droop row (0.254 mV against 0.254 mV at tt for ref). A deck
       that sets i_droop by hand inherits the extra drain.
     - the header of models/dacea_NAME.model, each card's droop against the run's; doc/model.md
   * - V6
     - The datasheet tests passed in the working tree and failed on a clean clone, because their
       fixture's build folder and its parasitics.log matched .gitignore and were never committed
       (``.ci/run`` of commit e43e026, ten tests of tests/test_datasheet.py).
     - medium
     - The fixture folder is tests/cases/datasheet/built/, and its log is added with ``git add -f``.
     - tests/test_datasheet.py on a clean clone of 93ec659 (42 passed), and in ``.ci/run``
   * - V7
     - The benches wrote every instant with six digits, so past 10 us an edge, a step limit's bound or
       a sampling instant sat up to 0.05 ns from where the timing put it. On one GDS of the reference
       block, the benches of commit 93ec659 with six digits against the same benches with twelve moved
       the nonlinearity at tt_plow by 1.46% (0.509608 against 0.502158 %FS), the recharge at 4.5 V at
       ss_cold by 1.14% and at ss_hot by 0.45%, and the gain error and reset residual by up to 0.22%.
     - medium
     - Every instant of a deck is written to twelve digits (commit f20f4c8).
     - tests/test_benches.py, the edges at the end of the longest bench read back exactly from the
       deck
   * - V8
     - A static bench that steps the actuator between pulses in one transient could carry the last
       value's output into the next (the settle bench shows about 0.2% of full scale of memory after
       a step), which the nonlinearity row cannot afford.
     - medium
     - Each value is reached by a step capacitor joined at 0 V to VB, and its measured pulse resets VA
       and VB before it reads them. Before it was chosen, the output less the divider's value at the
       sampling instant was compared at each value and corner with eight separate runs on one GDS: it
       agreed within 1 uV (10 uV where values above 0.1 V print in 10 uV steps). The divider itself
       moved by up to 12 uV at the second to sixth value, which moves the nonlinearity by up to 1%
       (doc/benches.md).
     - tests/test_benches.py, 147 figures of old and new benches within 1% and a staircase that does
       not rise refused
   * - W1
     - The pedestal row was read at actuator_max only. The review's second simulation of the extracted
       reference block (commit 6fc7adb) gave 0.394 mV at 0.5 pF against 0.230 mV at 4 pF at ff 125 C,
       so the signed-off worst was 1.44 times low. On the blocks of commit f20f4c8 the reference
       chip's step falls with C at all nine corners (0.530 against 0.349 mV at ss_cold_plow) and the
       second chip's rises with C.
     - high
     - The pedestal bench runs actuator_min, the middle and actuator_max, each from its own warm-up
       pulses, and its post script takes the worst (doc/benches.md). The mismatch row runs the same
       deck.
     - tests/test_measure.py, the worst at either end and in the middle, the larger branch in both
       orders, a step just past 5 mV and broken data; tests/test_benches.py, the three runs and their
       windows; both chips in ``signoff run``
   * - W2
     - A settle post script that took a 10% band instead of 1% read 57.8 ns instead of 91.6 ns and
       signed off, because the only settling fault (bias_tenth) fails by 380 ns under any band.
     - high
     - The planted fault bias_third draws M8 and M9 a third as wide. On the extracted blocks it
       settles to 1% in 349 ns (reference) and 323 ns (second chip) at ff 125 C with the passives
       high, and to 10% within 201 and 178 ns at every corner.
     - bias_third caught in ``signoff run --only faults`` of both chips; the same run on a copy whose
       post script takes a 10% band ends in SIGNOFF FAIL on both, bias_third not caught
   * - W3
     - The review found a metal3 piece under met3.6's 0.24 um2 on a chip at vin = 3.0 V (C_H 66 fF at
       commit 6fc7adb). On commit ee06af8 that chip sizes C_H at 86 fF and is clean, but the same
       collision was found at 6.8 um hold capacitors, a size the sizing gives another chip: the VOUTP
       feedthrough landed 0.01 um from M8's VOUTP stub on one metal3 track, a 0.164 um2 piece (6 Magic
       met3.6 and 2 KLayout m3.6 markers).
     - medium
     - Every track is lengthened about its middle to its metal's minimum area (met1.6, met2.6, met3.6
       and met4.4a from the kit's Magic tech file), and the layout's own check refuses any piece of one
       net under it, so a collision stops the build.
     - tests/test_layout.py, Magic DRC with no marker at the least and the greatest size of every part
       over the 22 chips that size, with followers 2.3 times narrower and with the 3.0 V chip at 6.8 um
       hold capacitors; ``signoff run --only drc`` of ref, cs47 and ref_vin3p0
   * - W4
     - Of 53 bad chip files, two were accepted: a file whose stem differed from its name replaced
       build/ref with a block of other values, and a file without load was sized at 1 pF without a word.
       Four refusals named the wrong key: cs in farads under vin, a rate in Hz under pulse,
       actuator_min = 1e-300 under cs, and a byte order mark as "Invalid statement".
     - medium
     - A name that is not the file's stem and a missing load are refused under their keys. Each of
       cs, the actuator ends, pulse, rate and load is held to a plausible range in its own unit, no
       wider than a factor of 1000, before any check of two keys. A leading byte order mark is refused
       with that reason. The README's chip file section gives the keys, units and ranges.
     - tests/test_chip.py, each case through ``size`` and ``build`` with the last build left byte for
       byte, each range bound on and just past, and the reference values in other units
   * - W5
     - Step 4's recharge residual computed 2 ns late (0.283 against 0.387 mV at ss 125 C and 4.5 V on
       the reference chip), the least ratio taking min for max, the ratio step doubled, the longest M3
       length skipped, the sign of VA in step 4 and C_H's unit in the envelope note passed every test
       but the regenerated note's match. The hold-state C_P reading had no test.
     - medium
     - Each pick has a test of its own with a hand value, with both orders of unequal values where it
       takes a least or greatest. Writing them showed that step 3 never tried the ratio of its last
       step and named a ratio one step past the drift it printed. It now tries that ratio and names it.
     - tests/test_sizing.py, tests/test_equations.py, tests/test_envelope.py and
       tests/test_parasitics.py; each planted bug put back by hand fails at least one of them
   * - W6
     - With step 1's reset and recharge shares swapped, the agreement fixture's reset bench at ff 125 C
       crawled at about 3e-20 s a step after R rose and ran 17.3 CPU-minutes without ending. ngspice 45
       ignores itl5 and limpts and takes 1e-11 of the largest step as its least, so none of its own
       options ends such a run.
     - medium
     - tests/benchrun.py puts ``stop after`` breakpoints into every deck that the tests run: ten times
       the bench's stated point count for each transient, or 1000 points for a small deck of our own,
       written again after each ``reset``, which deletes them. A run stopped there, or one that ngspice
       gives up, fails with a line that names the deck and the limit. The model test's deck has the
       same bound.
     - tests/test_benchrun.py, a deck of 108 points passes at 108 and fails at 107, a second run after
       reset passes at 208 and fails at 207; with the swap planted by hand the agreement test failed in
       8 s on the count limit
   * - W7
     - The bias_tenth fault's build of a chip with a 2 pF load stopped on "C_P moves 1.06% from 1e+04 to
       1e+05 Hz in the track state" (commit 6fc7adb), so the fault was not caught, although nothing is
       computed from the track-state reading. On commit ee06af8 the chip's followers size differently
       and the same build read 0.98%.
     - high
     - Only the hold-state reading, which equation (2) uses, must be flat within 1%. A track-state
       spread over 1% is printed as a rough hold node and stops nothing. The 2 pF chip is
       chips/ref_load2p0.toml.
     - tests/test_parasitics.py, a reading 0.94% and 1.06% across the decade in each state; the 2 pF
       chip's ``make signoff`` outside CI (doc/sizing.md)
   * - W8
     - A new user's first run: the README did not say which tools must be on the machine or how long
       the first command takes, ``islotune size`` printed no line for step 1, an error line named the
       chip file twice, and the build printed ``VB to VA -2.9e-08 fF`` and ``track VA 43.97 mA peak``
       without a word on what they are.
     - low
     - The README lists the tools and the times. Step 1 prints a line, a refusal of the whole file
       names it once, the coupling prints in steps of 0.1 aF or as none, and each track line says
       which switch carries its peak current and when.
     - tests/test_cli.py
   * - Y1
     - Six chip files new to the project, each built and signed off, all ended in SIGNOFF FAIL on lef
       and rebuilt, because the configuration read views/dacea_NAME.*, which is committed for a few
       chips only. After ``make views`` the rebuilt check compared a build with its own copy.
     - medium
     - The views part of the configuration is chosen by the var ``views``: signoff/views_committed.toml
       (the LEF of views/ and the three rebuilt views) or signoff/views_built.toml (the build's own
       LEF). ``make signoff`` and ``make check`` take the first where views/ holds a view of the chip
       and say which they took. A chip name without a chip file stops with one line.
     - tests/test_signoff_views.py; ``make signoff CHIP=env_cs068_a1p0_3p0`` from a clean clone,
       SIGNOFF PASS with lef 3 of 3 and seven faults caught (doc/sizing.md)
   * - Y2
     - The offset and quiescent windows, the last 500 ns of a track, lay in the coarse track with a limit
       of run/50. On a chip of 400 ns pulses at 20 kHz ngspice stepped over the offset window in all 40
       samples and over the quiescent window at 7 of 9 corners (schematic, commit 1e0aa81). The static
       and settle sampling instants and the droop's end were read in the coarse track too.
     - medium
     - Every window or instant that no pulse covers lies in a 1 ns segment of its own from at least
       10 ns before it, a whole number of steps and a half long so that its closing stop is met. The
       droop bench steps at 1 ns from 20 ns before the end of its hold. No window or instant moved, and
       the reference block's figures moved by at most 1.4e-6 of each (doc/benches.md).
     - tests/test_benches.py, every window and instant of every bench at the shortest and longest
       pulses and rates that size; ``make signoff`` of the 400 ns, 20 kHz chip (doc/sizing.md)
   * - Y3
     - Edge times lost digits with ``%g`` (22281.2 instead of 22281.25 ns), and the title lines still
       wrote their times that way after the decks' own times went to twelve digits.
     - low
     - Every time of a deck, its title lines included, is written to twelve digits.
     - tests/test_benches.py, every time of every deck of a 1 kHz chip exact to the picosecond
   * - Y4
     - Step 6 set the follower's bandwidth from the chip's own pulse, while the settling row is 250 ns
       whatever the pulse. A chip of 600 ns pulses at 30 kHz (C_S 180 pF, 0.6 to 3.3 pF) read
       settling_low_supply 279.2 ns extracted at ff 125 C with the passives high and 4.5 V.
     - medium
     - Step 6 sizes for the shorter of the pulse and the settling row's 250 ns, a constant that a test
       ties to the locked row. doc/envelope.md is generated again.
     - tests/test_sizing.py, 8.795 MHz by hand at a 600 ns pulse and the pick on either side of 250 ns;
       ``make signoff`` of the 600 ns, 30 kHz chip (doc/sizing.md)
   * - Y5
     - A chip of 150 ns pulses at 150 kHz (C_S 68 pF, 1 to 3 pF) read no settling at any corner,
       because the settle deck's stop time was written with ``%g`` and the run ended before the
       sampling instant, so bias_tenth caught nothing.
     - medium
     - Closed by the twelve digits of commit f20f4c8; on commit 1e0aa81 the chip reads its settling
       at all 13 points.
     - ``make signoff`` of the 150 ns, 150 kHz chip (doc/sizing.md)
   * - Y6
     - Whether a fault was judged at all hung on the second decimal of the C_P spread: a faulted copy
       whose hold-state reading moved over 1% stopped its build, and a build that fails is no catch.
     - high
     - The build prints a rough reading and goes on. ``islotune.parasitics --flat`` holds the
       unfaulted build's own C_P run to the 1% window, and ``make signoff`` and ``make check`` run it
       after each build. The datasheet refuses a rough reading.
     - tests/test_parasitics.py, a reading 0.94% and 1.06% across the decade, the check on a run that
       is missing or garbled; tests/test_signoff_views.py, the check before signoff in both targets
   * - Y7
     - Nothing held the droop row to both outputs, so a bench reading VOUTP alone would have passed
       every gate. VOUTN droops more at every corner (0.372 against 0.353 mV at ff 125 C with the
       passives high on the reference chip), and no fault leaked on GB alone.
     - high
     - Tests hold the bench to both outputs over the same 20 us and to the larger change, run in
       ngspice with hand values. A fault that draws M5 thirty times wider was caught by the droop row
       on the reference chip (3.614 mV against 0.393 mV on VOUTP) and the second chip (3.719 mV), and a
       copy whose bench read VOUTP alone let it pass on both. On the chips of 400 ns at 20 kHz and
       600 ns at 30 kHz it read 0.782 mV and under 2 mV, so it is not in the fault list, and a leak on
       GB that every chip's row sees stays in signoff/pending. The bench reads the change at the end of
       the hold, not at its worst instant, which stays a listed miss.
     - tests/test_benches.py; ``signoff run --only faults`` of both CI chips with the fault on the
       branch that built it (commit 9ed7bc5); ``make signoff`` of the 400 ns chip with it (SIGNOFF FAIL
       on that fault alone)
   * - Y8
     - A VIN trunk drawn at the 0.40 um minimum passed every gate. It carries 17.99 mA peak at ff
       -40 C on the reference chip, which needs 1.33 um on each of m3 and m4, and the build report
       printed the computed 1.33 um whatever was drawn.
     - high
     - A test reads the least width along each trunk from the built GDS and holds it to its peak
       current at the kit's density. The build prints the width of the boxes painted for each trunk,
       and the needed width beside it where the two differ.
     - tests/test_layout.py; with VIN planted at 0.40 um by hand it failed with "VIN on m3: 0.4 um
       drawn, 1.3227 um needed for 17.99 mA"
   * - Y9
     - env_cs100_a1p0_2p0 (commit d2b8561): under bias_third the settle bench at ss 125 C stops with
       "timestep too small" at 106 ns on a VSS piece, so the fault's 308 ns is no catch and the faults
       check fails with every other check passing.
     - medium
     - None yet. The chip is listed in signoff/pending and kept out of chips/.
     - a sign-off of that chip once the settle bench converges under the fault
   * - Y10
     - bias_third, M8 and M9 a third as wide, was not caught on the chip of 150 ns pulses at 150 kHz
       (commit af21626), whose followers step 6 sizes for its own shorter pulse, so a third of their
       current still settles within 250 ns.
     - medium
     - The fault cuts the followers' current to a third of what step 6 sized for a pulse of 250 ns or
       longer and less in proportion to a shorter pulse (a fifth at 150 ns). The CI chips' fault is
       unchanged.
     - the fault's copy of that chip reads 365 ns at ff 125 C with the passives high on its extracted
       block; ``make signoff`` of the chips of tests/cases/chips27 (doc/sizing.md)

   * - Z1
     - The datasheets printed pedestal figures read at actuator_max alone, and no document gave the
       first reading after a pause, the supply order or the outputs' load.
     - medium
     - Datasheets generated again; README and datasheets state all three.
     - tests/test_datasheet.py, tests/test_ports.py
