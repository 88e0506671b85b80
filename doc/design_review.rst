Design review
=============

The plan of Inistep was reviewed before design work by reviewers who had no part in it, who worked by reading the specification and the plan alone, with no simulation. A second reading of the first plan added four cases (S1 to S4), and a review of the plan's layout, model, trim-program and logic sections, with the schematic's measured figures, added E1 to E5. A review of the built cells, benches, model, trim program and faults, which also ran the trim program and the model on cases that the project had not used, added R1 to R6. A review of the landed design, which ran the model and the trim program again on cases that the project had not used and a part trimmed at 27 C at -40 and 85 C, added R7 to R12. Drawing the whole core added L1 and L2, found by the project's own benches on the drawn cells and core. The table keeps each finding that held for the plan, its severity, the fix, and the bench or run that covers it. A run named here is a schematic run unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - BIT and RST change on the falling CLK edge while P1H, P1L and PR are still high, because the phases lag CLK by the level shifter, the NOR generator and the drivers. For code 170 each 0.1 ns of overlap moves the output by about 3 LSB.
     - Serious
     - nonoverlap latches BIT and RST while phase 2 is high and TRK while phase 1 is high, so each control can change only while the phase that it gates is low.
     - conv prints ``timing_margin_ns``, the smallest time between a latched control edge and the phase edges that it must avoid (1 ns or more). Outside CI, conv and the timing bench were run at the crossing of DVDD 1.08 V with VDD 3.6 V (slow process, -40 C), where the margin was 2.09 ns in conv and 2.05 ns in the timing bench.
   * - D2
     - TRK rose at the start of cycle 8 while the late P2 of cycle 7 was high, so the 1 pF hold load was tied to OUT for about 1 ns. For code 0 after code 255 that moves VOUT by 0.33 V.
     - Serious
     - The TRK latch of D1, and the hold switch gated by P2 and the latched TRK.
     - conv converts 255, 85, 0, 170 and 0 in one transient, so each judged code follows a distant one. settle converts 0, 255, 0 and 170.
   * - D3
     - The one-shot ratio trim magnifies reading errors about four times. A settling residue of 1 mV on the MSB step in cycle 8 alone drives the ratio code to the rail.
     - Serious
     - Every cycle settles alike within 0.1 mV, the hold pedestal is linear, the trim program averages repeated readings, and the model carries a cycle-8 settling term and the pedestal.
     - settle prints ``cycle8_diff_mv``. The model bench takes the residues of cycles 1 to 7 and of cycle 8 and the pedestal (p0, p1, p2) from its block runs at every corner and mismatch sample. The trim program's tests include a code-64 reading 0.13 LSB high, which leaves about 0.49 LSB of DNL as the case predicts, and cases with 16 repeated readings.
   * - D4
     - At 60 s a conversion the benches needed about 130 CPU-minutes, and CI could not close.
     - Serious
     - One transient for the readings and one for the trimmed outputs, a short offset bench for the mismatch samples, a 5 MHz reference, circuit faults aimed at the ota bench, and a target of 40 s a conversion.
     - The first whole-DAC transient took 83 s a conversion with a 50 ps step. With a 1 ns largest step and ngspice's XSPICE step tolerance left at its analog value (see Design failures) the conv deck took 147 s of CPU for its five conversions at tt, 29 s a conversion. The whole CI time is written in the README.
   * - D5
     - convert_tt had no budget, and the plan's allocations summed to 2.16 LSB with a 2 mV systematic offset.
     - Serious
     - A convert_tt budget of 1.4 LSB, with the systematic offset held to 0.5 mV and settling to 0.1 LSB.
     - The convert_tt row, and the ota bench, which prints ``offset_mv``.
   * - D6
     - The sampling path has two switches in series, and at 2 kOhm each phase 1 at 20 MHz leaves 1.7 LSB.
     - Minor
     - 1 kOhm or less for each switch in that path. In a block run of the tgate, its on-resistance was 839 Ohm at worst over 0.35 to 1.5 V at slow_cold.
     - settle20.
   * - D7
     - The 0.1% trim unit, a series pair of minimum caps, comes out near 0.078% with the load of its middle node.
     - Minor
     - C1 and C2 are 1.066 pF, so one minimum cap is about 0.2%. The open reset switch puts 12.4 fF on M0, not 2 fF, so the pair is two 1.77 um caps. The trim program takes the step table of the extracted array (trim/ratio_steps.csv, written by trim/ratio_steps.py, and compared with a fresh copy in CI).
     - The array's own row (array_dnl_trimmed), on the extracted array under 16 mismatch samples. The extracted 0.1% step is 0.108% at tt. The trim bench holds the inferred C2 change at ratio code -1 to the extracted step table within 0.05% of C1.
   * - D8
     - 2 kOhm into 1 pF was taken as settled in 3 ns, and the 1 pC kick of the hold load as 5 ns at 130 uA.
     - Minor
     - The budget lines were corrected and the output stage carries 290 uA.
     - settle, with a full 1 V kick at code 255 after code 0.
   * - S1
     - No transistor run applies a ratio-trim code, so trim switches wired the wrong way round, or a wrong two's-complement decode of RAT, pass every row and leave about 1.8 LSB of DNL on a part with a +0.63% ratio error.
     - Serious
     - RAT carries t in two's complement, and cdac inverts RAT3 for the switch code t + 8.
     - trim converts 0, 64 and 128 at ratio codes 0 and -1, whose switch codes 8 and 7 toggle every bit against each other, and fails unless the inferred change of C2 follows the step table within 0.05% of C1. (Until the R5 repair it used ratio codes -6 and +5 and 0.1%.)
   * - S2
     - The rows that require the extracted core are judged on schematics, so layout parasitics that slow the OTA can pass the 0.5 LSB settling row while the extracted core misses it.
     - Serious
     - trim, settle and agree must build cdac from the extracted OTA, tgate and caparray netlists at every corner, fail if one is missing, and print the source of each figure.
     - signoff/inistep.toml gives the drawn OTA, switch and array their layout key, so trim, offset, settle and settle20 simulate their extracted netlists, and signoff names the cells that stay schematic (nonoverlap, levelshift, trackhold) in every result. A missing GDS fails the run. model and agree simulate the same extracted cells.
   * - S3
     - The settling bench omitted the full-scale upward step, where the OTA must source the 1 pC kick of the hold load.
     - Serious
     - settle and settle20 convert 0, 255, 0 and 170 in turn in the judged run and in the reference, and judge every conversion after the first.
     - settle and settle20.
   * - S4
     - If BIT is left at the last MSB in the reset cycle and only PR is gated by RST, C1 samples VREFH after a code with MSB 1 and the next output rises by 0.5 LSB.
     - Serious
     - nonoverlap forces P1L on and P1H off whenever latched RST is high, whatever BIT is, and the sequencer sends BIT = 0 in the reset cycle.
     - conv converts code 0 after 85 (MSB 0) and after 170 (MSB 1) and prints ``code0_history_lsb``, their difference.
   * - E1
     - The offset code was computed with one committed step of 1.05 mV, while the built circuit's step is 0.945 to 1.155 mV over the corners, and the +5 mV of systematic injection used a third of the trim range on one side.
     - Serious
     - The OTA's fixed trim source has nine units, which cancels the systematic offset, so the untrimmed code-0 error sits near zero and the 32 codes cover the random offset on both sides. The trim and offset benches measure each part's step from a second code-0 reading at offset code 8. The production trim program measures each part's step from its code-0 readings and sets the end code where the offset lies beyond the range. Its tests at steps of 0.86, 1.05 and 1.19 mV and at offsets beyond both ends give the codes of a brute-force search over all 512 code pairs.
     - The untrimmed code-0 error (conv on the schematic, the offset bench on the extracted core), the sigma over the offset bench's 8 samples and the spread over the corners from the trim bench, all in the README.
   * - E2
     - The model had no term for switch injection, so it would predict about +0.7 mV where the core shows about +5 mV.
     - Serious
     - A per-cycle injection term q, measured at each corner in the model's own core transient. Since the R1 and R3 repairs, q is fitted from the phase-2 ends of a conversion that agree does not judge.
     - agree at every corner in CI. The CI run of c719ea0 printed model_error_lsb of 0.048, 0.016 and 0.074 LSB at tt, slow_cold and fast_hot. The net q was +0.04 to +0.19 mV a cycle, far less than the plan's estimate, because the closing edges return most of the opening step (see Design failures).
   * - E3
     - The offset bench could not run the trim program, because it converts only code 0.
     - Serious
     - The trim and offset benches call the program's own functions (the step from two code-0 readings, the offset code and the share ratio), never a copy of its arithmetic.
     - The offset bench, 8 mismatch samples in CI. The trim and offset benches call trim.solve and trim.offset_trim, which the command line also calls, and tests/test_trim.py runs both benches on a stand-in for the transient and requires the codes that the command line gives for the same readings.
   * - E4
     - With the drawn cells in the one models configuration, the OTA rows and the supply current, which the specification states on the schematic, would be judged on the extracted view.
     - Serious
     - Two configurations of kind models: inistep_schematic (no layout keys) judges convert_tt, the supply current and the OTA's gain and phase margin, and inistep judges the rows of the extracted core, the model and the logic. The compensation fault moved with the OTA rows.
     - Both configurations in CI.
   * - E5
     - The model's runs, agree, the offset samples, the settling runs and a model fault came to 24 to 30 minutes on 8 perfectly packed cores before extraction, DRC, LVS and the flow, and a machine may have only 2 cores.
     - Serious
     - The plan counts the simulated core time of each run, the offset samples stay at typical, and the whole of .ci/run must stay within its CPU budget (160 CPU-minutes then, 130 at R5 and 100 at R11, as printed on the project's machine). .ci/run prints its CPU time at the end.
     - The CPU time printed by CI, written in the README with the time of each bench. The CI run of c719ea0 took 115 CPU-minutes (18 min 21 s on 8 cores), after the settling benches moved their 5 MHz reference behind the fast conversions, which cut each of their runs from about 500 s to under 300 s.
   * - R1
     - The agreement row was partly circular: the agree bench took the reset level, the residues, part of q and the pedestal from the very conversion of code 170 that it then judged. Against fresh conversions on the extracted core, the model missed by -0.115 LSB at code 255 and -0.052 LSB at code 127, and overstated the step at the major carry by 0.034 LSB.
     - Serious
     - agree converts 85, 170, 127, 128 and 255 at both trim codes 0, and 170 at offset code +8 and ratio code +5, in one transient, and fits every core-run parameter on a conversion of code 213 held last, which it does not judge. ``model_error_lsb`` is the largest difference over the five codes; each difference, the trimmed one and the step across the major carry are printed.
     - agree at every corner in CI (model_error_lsb of 0.096, 0.078 and 0.097 LSB at tt, slow_cold and fast_hot in the CI run of af13e42).
   * - R2
     - The ratio trim was set from one exact reading of each code, while a conversion carries 0.29 to 0.33 mV rms of noise; with single readings the trimmed DNL reached 1.12 LSB over synthetic parts, and the pedestal's curvature biased the ratio code by one or two codes.
     - Serious
     - The model bench trims from seeded tester readings: the model's outputs plus the noise deck's estimate at that corner, 8 of each code, and more while the trim program asks. The program infers the ratio from the major carry where code 127 is read, prints ``share_sigma`` and ``ratio_margin_sigma``, and exits 3 with ``more_readings`` lines when the margin is below 2 sigma or a code was read once. Codes 0, 64 and 128 at offset code 0 and code 0 at one more offset code stay sufficient.
     - tests/test_trim.py (parts near a boundary in both row orders, one reading a code, the ceiling, the carry method under a pedestal, brute-force codes) and tests/test_tester.py; trim/repeats.py over 1000 synthetic parts, whose table is in the datasheet; the model rows at every corner and sample in CI (in the CI run of af13e42, INL after both trims of 0.092 to 0.152 LSB over the corners and 0.103 to 0.142 LSB over the 16 samples, DNL of 0.009 to 0.047 and 0.005 to 0.078 LSB).
   * - R3
     - The model's offset step was the OTA's (1.024 mV a code at tt), while the extracted core moved 1.149 mV a code, so at an end code the model's code 0 missed by about 0.6 LSB.
     - Serious
     - Plate B of C1 carries the offset into every share through its 141 fF to nodes besides OUT. The model adds cb = C_B/(C1 + C2) of the offset in each share, from a plate-B AC deck, and takes the offset at every one of the 32 codes from the OTA deck, based at the core's own offset.
     - tests/test_model.py (the weights of the offset and of cb at the output); agree's conversion at offset code +8 and ratio code +5 (+0.030 to +0.049 LSB over the corners in the CI run of af13e42); the model bench prints ``offset_weight``, 1.129 at tt.
   * - R4
     - In one model sample the array's share came from the array deck's draw and the reading errors from other decks' draws.
     - Minor
     - The datasheet states which parameters come from which deck, and so which figures of a mismatch sample mix draws; the docstring of the parameter fit says the same.
     - The datasheet's section on the model.
   * - R5
     - CI took 166 CPU-minutes on a fresh clone, over the 160 then allowed (the budget has since been 130 CPU-minutes), almost all in whole-core transients.
     - Serious
     - The trim and offset benches run one transient each through an ngspice session, pausing in the reset cycle to set a trim found from the readings so far (10 and 3 conversions instead of 15 and 4 in two transients each); the ratio switches are checked at ratio code -1 against code 0; every bench prints its CPU time and CI prints a table of them. No row, corner or sample was dropped.
     - The CPU time printed by CI: 102 CPU-minutes (100.5 user, 1.3 system) and 17 min 24 s on 8 cores in the CI run of af13e42 on a fresh clone with an empty HOME; the trim bench took 338 to 346 s a corner and the offset bench 109 to 115 s a sample.
   * - R6
     - The model's five block decks were written as lists of strings in Python.
     - Minor
     - Each block deck is a plain ngspice deck, benches/model_network.sp, model_plate.sp, model_ota.sp, model_core.sp and model_hold.sp, with its constants on .param lines; the Python writes only the includes that carry measured values, runs the decks and fits the parameters.
     - tests/test_model.py checks that each deck includes exactly the files that the bench writes, that the decks write the columns that the bench reads, and that the array decks take their wiring from the core netlist that the configuration includes, with a deck that lacks its models and a cut-down wired core.
   * - R7
     - The ratio-switch check weighed C2 at ratio code -1 against code 0, switch codes 0111 and 1000, which no swap among RAT0, RAT1 and RAT2 changes. With RAT0 and RAT2 swapped in cdac the check missed by 0.000% while C2 was wrong by up to 0.30% at other codes, about 0.37 LSB of DNL, and no other run simulated cdac's RAT wiring.
     - Serious
     - The ratio-bit bench converts on the extracted core at switch codes 1000, 0001, 0010, 0100 and 1000 again, fits C1/(C1+C2) at each from a reset cycle and two shares, and holds every C2 change against 1000 to the step table within 0.05% of C1 (row ``ratio_bits``, the project's own). The trim bench keeps its step-table check at ratio code -1.
     - ratio_bits at every corner in CI (0.0017%, 0.0095% and 0.0077% at tt, slow_cold and fast_hot in the CI run of e87da2f). The planted fault cdac_rat0_rat2_swapped, which swaps the two ports on cdac's subcircuit line, fails the row in the same run (0.297 to 0.305% over the corners).
   * - R8
     - The offset trim's steps were uneven: 0.47 to 1.19 mV a code at tt and 0.24 to 1.14 mV at slow_cold in the model's 32-entry table. The trim sources were scaled by width from 0.54 um, where the narrow-width effect makes the smallest device about 15% stronger per unit, so the program's line through offset codes 0 and 8 missed by 0.67 mV at offset code -1. No transistor run set an offset code outside -2 to +3.
     - Serious
     - Every weight of the offset trim is built from repeated instances of one 0.54 by 4.6 um unit (no m=; the layout draws each unit as one finger), and a sixth bit OST5 of weight -32 is added for the 10-bit version, tied to OST4 in cdac so that the 8-bit codes stay -16 to 15. The OTA's trim sources were redrawn. The model bench prints the largest step error over the 31 steps at every corner and sample (row ``offset_step_even``, the project's own, a quarter of a step at most), and the trim bench converts code 0 at offset codes -12 and +12 and prints how far the program's line misses there.
     - model at every corner and sample and trim at every corner in CI (in the CI run of e87da2f, a largest step error of 0.009, 0.010 and 0.008 of a step at tt, slow_cold and fast_hot, and code 0 at offset codes -12 and +12 within 0.015 mV of the program's line at every corner). The row judges the nominal devices; with mismatch, the units' own spread leaves up to 0.36 of a step over the 16 samples at tt in the same run, and 0.41 and 0.33 over 16 samples at slow_cold and fast_hot in runs of the model bench outside CI on commit 66e19cd, which the trimmed INL and DNL rows at every sample include.
   * - R9
     - The trim bench passed the program one reading each of codes 0, 64 and 128, so it ran the D64 inference that the datasheet warns against (ratio code 1 at tt, where the model bench's carry inference gave 0), and the carry inference never met a transistor reading. agree's carry-step difference and trimmed error were printed but not held, so a broken plate deck or offset table would have passed.
     - Serious
     - The trim bench reads code 127 among its first readings, so the program runs the carry inference on the extracted core, and prints the D64 answer beside it. agree's ``carry_step_difference_lsb`` is held within 0.1 LSB and ``trimmed_error_lsb`` to 0.15 LSB by rows of the project's own.
     - trim and agree at every corner in CI. In the CI run of e87da2f the carry inference on the extracted core gave ratio codes 0, +1 and -1 at tt, slow_cold and fast_hot, as the model bench did, and the D64 answer printed beside it +1, +2 and 0; agree's carry-step difference was +0.016, +0.015 and +0.015 LSB and its trimmed error 0.027, 0.040 and 0.046 LSB.
   * - R10
     - The program asked for readings again until the share lay 2 sigma from a ratio-code boundary, but next to a boundary both codes leave nearly the same DNL. A tester following the datasheet was asked to read again for 99.7% of synthetic parts, 181 readings a part on average, although the first answer already held 0.160 LSB.
     - Serious
     - The program asks again only where, somewhere within 2 sigma of the inferred share, the chosen ratio code would leave more than 0.1 LSB more DNL than the best code there, and prints that bound (``dnl_excess_bound_lsb``). The noise is floored at the estimate, so that a quantising tester whose repeats read alike cannot claim zero spread. The default flow takes 40 readings, 8 each of codes 0, 64, 127 and 128 and of code 0 at offset code 8.
     - tests/test_trim.py (the bound near a boundary, the floor under identical repeats, brute-force codes) and trim/repeats.py over 4000 synthetic parts with seed 7, run outside CI, whose table is in the datasheet: with the default flow every part was within 0.25 LSB, the largest at 0.235 LSB.
   * - R11
     - CI took 140.7 CPU-minutes on a slower machine against 130, every bench 30 to 55% above the README's table.
     - Serious
     - The extracted OTA and switch have their parallel fingers merged before the core's benches include them (layout/reduce.py, ``make reduced``), which cut a core run by about 30% (the ratio-bit bench at tt took 40 s against 58 s on a faster machine). The whole-DAC decks solve with KLU, which cut a core transient by 6 to 18% more. A largest time step of 10 ns was tried and dropped: two offset samples stopped with 'Timestep too small' after a trim change, the model's fit of the cycle-8 tail failed at fast_hot, and the settling figures moved with the step (Design failures, section Benches). No row, corner or sample was dropped, and CI is not gated on CPU time. The budget of 100 CPU-minutes is not met and stays in the pending list.
     - The CPU time printed by CI: 120.5 CPU-minutes (119.1 user, 1.4 system) and 22 min 41 s on 8 cores in the CI run of e87da2f on a fresh clone with an empty HOME, and 121.9 CPU-minutes (120.5 user, 1.4 system) in that of 3ddf95a with the same figures, the worst run measured; in the first, the largest items were the model bench (1378 s, and 188 s more under the replica fault), trim (1359 s over three corners), offset (861 s), agree (843 s), settle20 (807 s) and settle (776 s). With the whole core drawn, the CI run of a33e508 took 103.4 CPU-minutes (102.1 user, 1.3 system) and 19 min 49 s, and that of aadc018 110.9 CPU-minutes with the same figures, within the 120 allowed for that work.
   * - R12
     - The datasheet had lost its Results and Curves sections, while the README sent the reader there for every corner and ``make plots`` drew curves that no document showed.
     - Minor
     - Both sections were restored from a CI run of the landed code, each figure naming its run and whether it comes from the model, the schematic or the extracted core.
     - The datasheet's Results and Curves sections, from the CI run of e87da2f.
   * - L1
     - The ratio-trim step table comes from the array alone, while the placed core adds wiring of its own. With every array net on a shared Metal4 channel, the trim lines ran beside X for 60 um (2.8 fF from T3 to X, 0.7 fF from T0), and that charge switches with the trim bits like a larger unit: the ratio-bit row read 0.224% at tt against 0.05%.
     - Serious
     - X and plate B run only a few um, at the top of the channel behind a grounded track, beside the switches that use them, and the benches of the extracted core take the core's own wiring from its extraction (build/core/cdac.spice, layout/wiring.py).
     - ratio_bits at every corner in CI on the drawn core: 0.020%, 0.011% and 0.030% at tt, slow_cold and fast_hot in the CI run of a33e508.
   * - L2
     - The hold pedestal bowed with level by 0.9e-3 to 2.3e-3 per volt squared over the corners, which would bow a 10-bit endpoint INL by up to 0.59 LSB10. The 10 um hold switch let VOUT follow the kick that plate A's switch gives OUT on the same edge, and the instant the switch opened moved with the level.
     - Serious
     - The hold switch was narrowed to 1.2 um NMOS and 4 um PMOS (2.2 kOhm worst, 2.2 ns into 1 pF at slow_cold), with half-size dummies. The model bench's hold deck also holds the top level after the bottom level and after itself, and prints the difference as ``pedestal_history_lsb``.
     - The trackhold configuration's row on the extracted cell (p2 within 0.8e-3 per volt squared at every corner) and the model bench's ``pedestal_curvature`` and ``pedestal_history_lsb`` at every corner and sample in CI. In the CI run of a33e508 on the drawn core, the model bench read p2 of 0.34e-3, 0.34e-3 and 0.32e-3 per volt squared and a history term of 0.0004, 0.0004 and 0.0007 LSB at tt, slow_cold and fast_hot (0.29e-3 to 0.41e-3 and at most 0.0013 LSB over the 16 samples), against 1.19e-3, 1.80e-3 and 0.74e-3 before the change, and the cell alone read 0.05e-3 to 0.10e-3.
