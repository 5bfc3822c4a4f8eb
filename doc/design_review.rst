Design review
=============

The plan was reviewed once before any design work, by three reviewers who each hunted one
kind of failure: ordinary operation, limits and mode changes, and the budgets. Their
findings are R1 to R8. A second reading of the plan and the specification added the cases
C1 to C3, which were worked on paper and not simulated. The work planned after the network
cell was reviewed by one more reviewer, who ran a behavioural loop of its own. Those
findings are R9 to R13. The change that let ``size`` choose the unit, b and c, and moved
the reference sizing to 3 um units with b = 8 and c = 48, was reviewed by one reviewer who
had only the requirements and the changed plan and ran a behavioural model of its own. Its
findings are R14 to R19, with the failing cases as the project's own runs give them. The
change that drew nssar_dac and nssar_core moved the reference sizing again, to b = 4 and
c = 24, through the search of ``size`` with the extracted core in its parasitic model. It
changes no part of the plan and was not reviewed, and its figures stand in R14, R16 and
R19. The plan's decision on R14, the new tone of R22, the finding R20 on the drawn core
and the rows R21 and R23 to R25 on the sampler and the SAR logic come from the plan's
review of the gain measurement, the sampler and the SAR logic. The measurement over
thirteen levels and three tones that R14 and R22 ask for moved the reference sizing to
b = 12 and c = 56. The comparator, nssar_comp, follows the plan too, except that its bench
draws the noise with ngspice's trrandom sources in place of trnoise, which does not follow
a seed on this machine. That change was not reviewed. The sampler, nssar_boot, follows the
plan, and R26 records where its stress rule and droop rule meet, R27 the droop after
extraction and R42 the off current of S3 while sampling. Its bench is a deck with a post
script rather than a command, because a command bench receives one cell's netlist and the
bench needs the extracted core as its load. That change was not reviewed either. The
change of the comparator's noise bench, its noise model and its sizing (R33) was reviewed
by one reviewer who had only the requirements and the changed plan and ran a small
comparator of its own. Its findings are R34 to R41. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. Where that test belongs to a part
that is not built yet, the row says so, and the part stands on the list of open items.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With b = 8, c = 48 and 2 units of c_p, the shaping gain against the unplugged array
       averages 9.6 to 9.9 dB over 30 seeds on 1024 points, and most seeds fall below the
       10 dB row. The unplugged quantizer is tonal and 1024 points scatter by 0.6 dB.
     - high
     - bC0, cC0 and their switches form the compact cell nssar_ns with cC0's top plate on
       g, c_p is held at 1.5 units or less, the start point is b = 16 and c = 96, and gain
       and SNDR are measured on 8192 points.
     - ``size`` searches the unit, b and c with the loop on 8192 points and keeps the worst
       of 30 seeds 1 dB above the row, with a parasitic model fitted to extractions of
       nssar_ns. ``test_chosen_sizing_with_the_extracted_c_p`` in tests/test_size.py reruns
       the loop for the chosen sizing with the extracted wiring on g in place of the model
       and prints the worst-of-30 gain and SNDR. The shaping_gain and
       shaping_gain_mismatch rows are not built yet.
   * - R2
     - Two signoff jobs on two cores turn 100 CPU-minutes of simulation into 50 minutes of
       wall time, and with the build, extraction and fault copies CI runs 65 to 70 minutes.
     - high
     - Simulation gets at most 60 CPU-minutes. Each bench is timed once at ss_cold and
       kept in a budget table. Layout faults name lvs and the b and c swap names
       zero_agreement, which runs the network bench alone.
     - The budget table beside the sign-off configuration, and the wall time that the CI
       script prints.
   * - R3
     - The extracted netlist gives every MIM unit the same w and l, so a loop that reads
       weights from the netlist text runs 30 identical mismatch samples.
     - medium
     - Each sample measures its weights, bC0, cC0 and the comparator offset in ngspice
       with the sign-off's header and netlist, and the loop runs on them.
     - The weights bench measures every bit group of both sides, the zero and the
       attenuation on the extracted nssar_core with the sign-off's header and netlist.
       ``test_each_mismatch_seed_measures_its_own_weights`` in tests/test_weights_bench.py
       holds that two seeds on kit MIM units give different weights and that one seed
       repeats. ``signoff sim signoff/nssar.toml weights --samples 2`` on the extracted
       core gave bit5_p of 31.983 and 31.985 units and bit3_n of 7.990 and 7.994 units.
       The comparator bench finds the trip point of the extracted nssar_comp in each
       sample as ``trip_uv``. The loop does not read it yet.
   * - R4
     - With comparator noise or a 0.2 mV offset, the codes of the loop and of a noisy
       transistor-level run part within a few conversions, and the stored residue then
       diverges.
     - medium
     - Both comparisons run without noise. In CI the loop runs in lock-step with the
       transistor-level decisions. Outside CI a noiseless 1024-point run at tt must match
       the loop within 0.5 dB.
     - Not built yet: the lock-step check of the sndr bench and the recorded outside-CI
       run.
   * - R5
     - A standard-threshold transmission gate for S3 reads 260 to 780 kohm near
       mid-supply at ss, 1.62 V, -40 C, so the redistribution needs 40 ns or more.
     - medium
     - S3 is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt, four times a 1 um
       and 2 um pair, sized to settle within the 20 ns redistribution at ss_cold with the
       top plate at mid-supply.
     - The mid_supply case of the network bench at every corner. In
       ``signoff sim signoff/nssar.toml network --corner ss_cold --schematic``, on a copy
       of the project whose record cuts the redistribution to 8 ns, that case reads an
       attenuation of 8.98 on the p side against 8.55 at 20 ns and at 40 ns, while the
       full-scale case moves by 0.1 %. The case therefore sees an unsettled S3.
   * - R6
     - ``size`` wrote the schematics before ``switch`` sized the sampler, so layout and
       schematic could carry different sampler sizes, and the sampler's junction was
       missing from the parasitic prediction.
     - medium
     - ``size`` sizes the sampler with the code of ``switch`` before anything is written,
       and one build step writes every view from the sizing record.
     - Not built yet: the size and switch commands and their test that schematic and
       layout carry the same sampler sizes.
   * - R7
     - At ff, 125 C and 1.98 V a pfet_01v8 of 1 um at L = 0.15 um leaks 224 nA, and some
       45 such devices use the whole headroom of the power row.
     - medium
     - Logic and driver PMOS are drawn at L = 0.18 um or at minimum width, and the leakage
       line comes from the device list and an off-current table.
     - Not built yet: the power row at ff_hot.
   * - R8
     - cap_mim_m3_1 mismatch is 0.47 % over the square root of the area in
       libs.tech/combined and 2.8 % in libs.ref.
     - low
     - The plan names the model set that sign-off loads, and ``make mc-full`` runs both
       coefficients.
     - Not built yet: ``make mc-full``.
   * - C1
     - The SNDR tone sits near 191.4 kHz, so its harmonics fall outside the 200 kHz band
       and only weak aliases such as the 20th and 21st return into it. A 1 % error in the
       MSB weight leaves a 9 mV square wave in phase with the signal. With a 20 kHz tone
       its 3rd to 9th harmonics put about 1.2e-5 V^2 in band against a 1.28 V^2 signal, so
       SNDR falls near 50 dB, while the band-edge tone still reads about 60 dB.
     - high
     - The sndr bench also runs a coherent tone near 20 kHz and reports the lower of the
       two SNDR figures as sndr_db, at every corner and in every mismatch sample.
     - bazshapesizer.spectrum places the tones on coherent bins, and ``size`` takes the
       lowest SNDR over three tones and thirteen levels on every seed.
       ``test_third_harmonic_in_the_band_is_counted`` and
       ``test_third_harmonic_above_the_band_is_not_counted`` in tests/test_spectrum.py hold
       the FFT to the case. The sndr bench is not built yet, and the rule stands in the
       open items of the sndr rows.
   * - C2
     - If the asynchronous loop fires the comparator two time constants after the MSB
       switches at ss_cold, 13.5 % of the step remains, about twice an LSB at the input, and
       a decision goes wrong. The sndr loop uses static weights, the lock-step check adopts
       the wrong decision, g has settled by the time S4 opens, and the long transistor-level
       run is at tt only, so no row fails.
     - high
     - The lock-step run, at every corner, also fails any decision that contradicts the
       settled comparator input by more than a stated margin, and any conversion that
       makes fewer than N decisions before its deadline.
     - Not built yet: the lock-step check. The rule stands in its open item.
   * - C3
     - The sndr loop samples its input ideally. A third harmonic of the bootstrapped
       sampler at -50 dB at ss_cold for a 60 kHz tone lands in band and caps the SNDR near
       50 dB, yet the sndr row reads about 60 dB and only the stretch row sampler_sfdr sees
       the sampler.
     - high
     - The extracted sampler's transfer error is measured at each corner, including an
       in-band third harmonic, and applied to the loop's input samples before sndr_db is
       computed.
     - Not built yet: the sampler, its bench and the sndr bench. The rule stands in the
       open items of the sampler cell and the sndr rows.
   * - R9
     - With b = 16, c = 96 and 1.5 units of c_p, the worst-of-30 shaping gain is 11.1 dB at
       191.9 kHz and 7.7 dB at 20 kHz, and near 8 dB at 20 kHz for any b and c, because the
       barely dithered unplugged array reads quieter at a low tone.
     - high
     - The shaping gain is taken at the band-edge tone. The gain at 20 kHz is printed and
       gates nothing.
     - ``size`` judges the gain at the band-edge tone and prints the low tone's gain as a
       figure that gates nothing, which ``test_reference_meets_the_rows_with_margin``
       reads. ``test_unplugged_without_parasitics_is_a_plain_sar`` in tests/test_loop.py
       holds the plain 6-bit SAR at the band edge to 6.02 N + 1.76 + 10 log10(OSR). The
       sndr bench is not built yet.
   * - R10
     - A differential step left on g when S4 opens is unshaped and reaches the input times
       A - 1. With 294 uV the worst-of-30 gain falls from 11.1 to 9.6 dB, and the loop had
       no term for it.
     - high
     - The loop carries a step on the stored residue that follows the last decision, and
       the comparator bench is to hold the step below 100 uV at every corner.
     - ``test_kickback_on_the_stored_residue_costs_shaping_gain`` in tests/test_loop.py
       prints the worst-of-30 gain with and without a 300 uV step. ``size`` runs the loop
       with the specification's 100 uV step. The comparator bench prints the step as
       ``comparator.kickback_uv``, measured on the extracted nssar_comp with the record's
       load on g for both signs of the last decision, and the project's row
       comparator_kickback holds it below 100 uV at every corner. In the sign-off run of the
       commit that added nssar_comp the largest step is 7.1 uV, at ff_cold after a
       decision with out_n high, with S4 opening 2 ns after the clock falls. On the load of
       b = 12 and c = 56 it is 3.4 uV, at tt.
   * - R11
     - Drawn white noise over the 408 in-band bins of 8192 points scatters the SNDR by
       about 0.22 dB, so a 0.2 dB bar fails a correct FFT in 37 % of seeds.
     - medium
     - The FFT test scales its noise to a known in-band power and holds 0.05 dB.
     - ``test_scaled_noise_gives_sixty_decibels`` in tests/test_spectrum.py.
   * - R12
     - A cross-check of top-plate voltages at the major-carry codes tests the weights, not
       the code that turns them into DNL and INL, and passes a DNL computed with one unit
       in place of two or with its sign reversed.
     - medium
     - The DNL and INL code is tested on hand weights of both signs, and the carry check
       runs once on a copy with one group a unit too large, where it must fail.
     - tests/test_linearity.py holds the DNL and INL code on hand weights, among them the
       MSB group of 33 and 31 units at +0.5 and -0.5 LSB in either side. Dividing by one
       unit or reversing the sign failed 12 to 14 of its cases. ``design/major_carry.py``
       on the extracted core at tt missed the weights by 0.0004 units at most, against a
       tolerance of 0.25 units. On a copy whose p side drew bit0 with two units, checked
       against the weights of the good core, it missed by 1.01 units and failed. The code
       sweep with the loop is not built yet.
   * - R13
     - Four single units cannot all sit on the centre of an even array, so a centroid test
       of every group fails on every placement.
     - low
     - Groups of two or more units share the centre, and the four single units sit
       point-symmetric about it.
     - ``bazshapesizer.placement`` places the array from N, and tests/test_placement.py
       holds every group of two or more units on the centre on both sides for N = 2 to 8,
       and the single units point-symmetric with p and n mirrored. nssar_dac is drawn from
       that placement and passes lvs in ``signoff run``.
   * - R14
     - The shaping gain moves with the input level, because the unplugged 6-bit array is
       barely dithered and its in-band noise swings by about 2 dB as the level moves by
       0.5 %, while the plugged array's noise stays within 1 dB. Read at -1 dBFS alone, the
       search of ``size`` chose b = 4 and c = 24, which reads a worst-of-30 gain of
       11.06 dB at that level but 9.88 dB on the ratio of the noise powers averaged over
       thirteen levels within 1.5 %, below the row with its margin. Its worst single level
       reads 8.43 dB. The choice also moved between b = 4, 8 and 12 as the top-plate
       parasitic moved by 5 %.
     - high
     - The gain is the ratio of the in-band noise powers of the two arrays, each averaged
       over thirteen levels, the amplitude of -1 dBFS times 1 + 0.0025 k for k = -6 to 6, at the band-edge
       tone, worst of 30 seeds. The SNDR is the lowest over the same levels and three
       tones. ``size`` searches on these figures with its 1 dB margin and chose b = 12 and
       c = 56, which reads 11.11 dB. The gain at the worst single level is printed and
       gates nothing. It reads 9.60 dB, below the 10 dB row.
     - ``test_averaged_gain_is_the_ratio_of_the_mean_powers``,
       ``test_averaged_gain_just_past_the_margin``, the tests of two unequal levels in both
       orders and of a missing level, and ``test_stages_drop_no_candidate_that_meets_the_rows``
       in tests/test_size.py. ``test_unplugged_reference_swings_with_the_level`` holds the
       swing at the new sizing (10.23, 13.06 and 11.44 dB worst of 10 at 0.99, 1 and 1.005
       of -1 dBFS). ``test_chosen_sizing_holds_its_gain_at_every_level`` is a listed miss.
       The shaping_gain rows stay open until the sndr bench is built.
   * - R15
     - Magic 8.3.629 segfaults in the sign-off's DRC of nssar_ns with 3 um units in 7 of 14
       runs, in the check of rule capm.11, and the drc check then ends in an error. The
       check also holds nssar_dac and nssar_core, whose units are 3 um too. In such
       a run the result of the kit's KLayout deck is not judged either. With 4 um units it
       did not crash in 10 runs.
     - medium
     - The drc check stood open with a reason that started with 'tool:', and the layout's
       own check of Magic's full rules on the flattened cell stood in. The reviewer's
       proposal to return to 4 um units was not taken, because a larger unit to avoid a
       fault of the tool would take 2.5 times the capacitance. The crash depends on the
       drawn geometry. On the layout of b = 12 and c = 56 the sign-off's drc passed in 20 of
       20 runs, so the row and the stand-in are removed, and ``make layout`` no longer runs
       the own check.
     - 20 runs of ``signoff run signoff/nssar.toml --only drc`` on that layout, and the drc
       check of every ``signoff run``.
   * - R16
     - The residue capacitance on g, cC0 and c_p, fell from 3.4 pF to 0.50 pF with b = 4
       and c = 24, so the 100 uV kickback budget allowed 50 aC of charge a side on it, where
       the plan's start point allowed 335 aC. The comparator's input devices, sized for
       300 uV of noise, set that charge.
     - medium
     - ``size`` writes the load on g during the conversion into the record with the charge
       that the kickback row allows on it. The load adds plate B and bC0 in series with the
       DAC to cC0 and c_p. It allowed 57.4 aC at b = 4 and c = 24 and allows 134.8 aC at
       b = 12 and c = 56.
       The comparator bench drives that load and holds the step below 100 uV on the drawn
       comparator.
     - ``test_kickback_charge_is_the_step_on_the_load`` and ``test_load_on_g_by_hand`` in
       tests/test_record.py, and the comparator_kickback row in ``signoff run``.
   * - R17
     - The worst attenuation error of the network cell is 1.69 % against the 3 % row. The
       comparator input adds about 0.007 to the attenuation per fF, so a comparator input
       about 15 fF away from the 12.5 fF estimate would use the rest of the row once the
       comparator loads g.
     - low
     - The comparator's extracted input capacitance replaces the estimate in the parasitic
       model once the comparator is drawn.
     - Not built yet: the comparator.
   * - R18
     - The wiring model was fitted at c = 48 and 96 and b = 8 to 32 only, so nothing tested
       that the wiring stays linear in the count over the search's c = 8 to 512 and
       b = 4 to 64. The runner-up with c = 40 lay outside the fitted range.
     - low
     - The study also draws and extracts c = 16 and 256 and b = 4 and 64, and the fits
       include them.
     - The edge rows and the residuals of design/g_wiring.txt, from ``make g-wiring``.
   * - R19
     - S4's off-leakage discharges g while it holds the residue, about 60 ns. With the
       residue capacitance of 0.50 pF at b = 4 and c = 24, 1 nA moves g by 119 uV, above
       the kickback budget, and the loop has no term for it. At b = 12 and c = 56 the
       residue capacitance is 1.15 pF, and 1 nA moves g by 52 uV.
     - low
     - The switch work measures S4's off-leakage at the hot corners, and the loop takes it
       as a step on the stored residue.
     - Not built yet: the switches bench.
   * - R20
     - ``signoff sim signoff/nssar.toml weights --samples 40`` on the drawn core failed
       mismatch sample 27 at tt with "Timestep too small" at 1.455 us, during the carry of
       the n side from code 7 to code 8, and then with a measure out of interval. The bench
       integrated with the trapezoidal rule.
     - medium
     - The weights deck integrates with Gear's method, as the network deck does. With the
       trapezoidal rule sample 27 was the only one of 60 to fail. With Gear it finishes,
       and the tt figures without mismatch move by less than 0.4 %.
     - ``signoff sim signoff/nssar.toml weights --samples 60``, which on the core of
       b = 12 and c = 56 runs every sample. Sample 27 reads a DNL of 0.0058 LSB, and the
       largest of the 60 are a DNL of 0.0280 LSB and an INL of 0.0166 LSB, both in
       sample 50.
   * - R21
     - With the output latched at the end of the store phase and sampling starting there,
       the bottom plates return to Vref after the sampler has closed. At 1.98 V and ff_cold
       the floating top plate can then rise to about 2.06 V, and 2.35 V if the return lags
       by three tenths of the sampler's time constant, so S3's NMOS sees more than 1.98 V
       and its PMOS drain junction is forward-biased by 0.37 V. No bench holds the sampler
       and the bottom-plate return together.
     - high
     - The decisions are copied into the output latch, and the bottom plates return while
       S3 is open and before the sampler, S1 and S2 close. The phase-order check fails a
       return after the sampler closes, and the logic bench loads its sampler controls
       with the extracted nssar_boot.
     - Not built yet: the SAR logic, its bench and the phase-order check.
   * - R22
     - A sampler with HD3 at -50 dBc at 60 kHz carries about -59.5 dBc at 20 kHz, so the
       20 kHz tone reads 55.9 dB against the loop's 58.4 dB, and the band-edge tone's
       harmonics fall out of band. sndr_db passes while a 60 kHz input reads 49.4 dB.
     - high
     - The SNDR is the lowest over three tones, the band edge, 60.06 kHz (bin 123 of 8192,
       whose third harmonic lands in band) and 20 kHz. The specification names the tone
       as middle_hz, and ``size`` runs it on every seed and level.
     - ``size`` and ``test_sndr_is_the_lowest_tone_in_both_orders`` in tests/test_size.py.
       The sampler bench measures the held samples' harmonics with their phases at the three
       tones at every corner and writes them into sampler.json (nssar_boot, section Sampler
       bench). Not built yet: the sndr bench that applies them, which stands in the open
       items of the sndr rows.
   * - R23
     - With a nearly constant gate drive, the bootstrapped switch's on-resistance at
       ss_hot is 1.6 to 1.85 times that at ss_cold, so a switch sized for 6.6 time
       constants at ss_cold gets 4.8 to 5.6 at ss_hot. A PMOS comparator near 0.1 V of
       common mode is also slowest hot.
     - medium
     - The sampler is sized at the temperature and input level of its largest
       on-resistance. The comparator's decision time is measured at every corner, and the
       logic bench uses the figure of its own corner.
     - The comparator bench prints decision_ns at the five corners (nssar_comp, section
       Results). ``switch`` and ``size`` size the main switch at the largest on-resistance
       over ss_cold and ss_hot and the input range, which is ss_hot at the top of the range
       for the reference sizing, and
       ``test_settling_takes_the_slower_corner_and_the_highest_level`` in
       tests/test_sampler.py holds that the slower corner is taken in either order. Not
       built yet: the logic bench.
   * - R24
     - At 1.62 V the MSB step on g is about 114 mV against an LSB of 3.6 mV at the
       comparator. S3 at ss_cold drives 193 fF through about 4.25 kohm, and a delay of two
       time constants leaves about four LSBs. The comparator sources of a logic bench
       answer whatever g does, so a check of the phases alone passes.
     - medium
     - The settling delays cover the settling at every corner. The logic bench measures at
       each comparison how far g in the extracted core still has to move, and a row holds
       it at 0.25 LSB or less at every corner.
     - Not built yet: the logic bench and its settle_lsb row.
   * - R25
     - At the plan's calibration, one logic cycle at five corners, the comparator's fit,
       and the power and lock-step runs would take about 47 CPU-minutes before the
       existing benches, the sampler and the mismatch samples.
     - medium
     - Each bench gets a CPU allowance before it is built (comparator 8, sampler 4, logic 6,
       converter 15, sndr with its samples 6, existing 5, margin 16 minutes), and a bench
       that needs more is made shorter.
     - The comparator and sampler benches keep inside their allowances (CI budget). Not
       built yet: the other benches.
   * - R26
     - At 1.98 V and ss_cold the sized sampler's main switch sees 2.019 V between gate and
       source. The band-edge tone at -1 dBFS steps the input by up to 0.27 V between
       samples, the gate rises to the input plus the boost capacitor's voltage within a
       few hundred picoseconds, and the top plate still holds the previous sample. That
       holds in the sampler bench and in the transient of ``switch``. In the converter the
       redistribution moves the top plate off the previous sample, and where it leaves it
       below, the main switch sees more. The droop rule keeps the capacitor above 90 % of
       the supply, so the stress rule would need a droop of at least 14 % at that step.
       The rail-held inner nodes are also pushed about 10 mV past the rails by the control
       edges. The sampler's inverter alone reads 1.9924 V drain-source at ss_cold on a
       1 ns edge.
     - medium
     - None within the rules. The rows sampler_stress and sampler_junctions run on the
       sampler bench at 1.98 V, and sampler_stress carries its three attempts as out of
       reach. ``switch`` prints the stress table and exits 1 on the reference sizing without
       writing, and ``size`` sizes the sampler without the stress run, which no size
       changes.
     - ``make sampler-stress`` writes design/sampler_stress, a table for each of the three
       attempts and a summary with the inverter alone. ``test_reference_sampler_meets_every_rule`` in tests/test_switch.py
       is a strict xfail, and ``test_an_unmet_rule_writes_nothing`` holds that a stress
       1e-4 V past the rule writes nothing.
   * - R27
     - After extraction the sampler's gate drive droops by 14.7 % to 20.0 % over the
       ten runs of the sampler bench, where the sizing's estimate is 9.27 % and the plan's
       rule 10 %. At tt the bench reads 1.500 V of drive at an input of 1.70 V. Charge
       sharing alone gives 1.580 V there from the extracted capacitances, because the
       capacitance of gate and boost to fixed nets charges with the input as well as with
       the drive. The rest is lost through charge in the first half nanosecond of
       sampling: assist raises the bottom plate with the sample control while the gate is
       still low, so boost rises above the supply while charge still conducts.
     - medium
     - Not fixed. More drive, from a larger capacitor or from a charge device that
       conducts less backward, raises the main switch's gate-source in the bench by as
       much. It reads 1.936 V at ss_hot and 1.98 V now, and a capacitor that held 10 %
       after extraction would add about 0.1 V (R26). The droop costs settling margin and
       linearity: with the bench's least drive at ss_hot, 1.374 V, at every input level,
       the device tables leave 192 uV of a full-scale step against the settling rule's
       306.5 uV. The rule is met on the device tables. After extraction it is missed at
       ss_hot, and the main switch reads 25 % above the on-resistance that ``switch``
       predicts at the top of the input range at ss_cold. sampler_sfdr is met in the
       bench.
     - The sampler bench prints drive_least_v and droop_pct at every corner (nssar_boot,
       section Results). No row or test holds the droop or the settling after extraction.
   * - R33
     - With every device's noise along the cycle, the extracted comparator read 328 uV at
       ff_hot and 0 V with noise held for 25 ps. The model of ``size`` counted the input
       pair alone and predicted 192 uV.
     - high
     - The model counts every device. The core is scaled by 2.
     - The comparator bench and its rows at every corner, comparator_noise_hot_supplies
       (nssar_comp, section Results).
   * - R34
     - A noise source held for a step passes little above half its inverse, while the reset
       and the regenerating latch settle within tens of picoseconds. On the cell before the
       resize, at ff_hot and 0 V with 540 decisions, the bench read 276, 282, 304 and
       328 uV with steps of 0.2, 0.1, 0.05 and 0.025 ns, so a cell that misses the row can
       pass it.
     - high
     - Steps of 0.2 ns, which read as 0.1 ns within the fit's error at half the CPU time,
       and a sizing aim that takes the model 10 % below the 25 ps reading and keeps 15 % of
       margin. Not fixed: the bench still reads low by about the difference above.
     - The bench's static case, which sums each device's density through its own gain with
       the held steps' sinc^2, and the step study above. No row holds the convergence.
   * - R35
     - A fit of 144 decisions has a standard error of about 12 %, so a cell near 330 uV can
       read under 300 uV. Both common modes drew the same sequences, so their larger figure
       gained little.
     - medium
     - The inputs sit at 0.5, 1 and 1.5 times the predicted noise, near where a decision
       tells most about the width. The second common mode declares its sources in the reverse
       order, so that each device draws another sequence. The sizing keeps 15 % of margin.
       Not fixed: the row takes the fitted figure, not an upper bound.
     - ``test_input_levels_surround_the_trip_point``,
       ``test_envelope_netlist_repeats_each_cycle``; the bench prints each fit's standard
       error.
   * - R36
     - At ss_cold the latch regenerates about 6 ns after the clock edge, where the bias
       instants were 0.25 ns apart, so a device's density could change between two of them.
     - medium
     - The bias instants are 50 ps apart from 0.3 ns before the edge until 0.3 ns past the
       noiseless decision at each corner.
     - ``test_bias_instants_are_dense_from_the_reset_to_the_decision``
   * - R37
     - The decision time, the trip point and the noise follow the integration method and the
       largest step. The noiseless trip search first ran with steps up to 0.5 ns and found
       a false second crossing at 0 V.
     - medium
     - Every decision run uses ngspice's default trapezoidal method. The noisy runs step at
       most the noise step of 0.2 ns and the noiseless ones 50 ps, since a noiseless sweep
       with 0.2 ns steps also found a false second crossing at ff_cold.
     - The deck templates under benches/. No test varies the step.
   * - R38
     - A charge injected across both devices of a matched pair moves no differential output,
       so a model that injects per group loses their noise, and a reset counted both as
       kT/C and as channel noise counts it twice.
     - medium
     - The model injects on each net of the n side and takes the p side as its negative,
       checks both the symmetry and the linearity in every run, and counts each reset
       device as kT times its node's capacitance only.
     - ``test_a_charge_that_is_not_linear_or_not_symmetric_fails``,
       ``test_budget_counts_a_reset_as_kt_over_c_and_a_latch_device_across_its_channel``
   * - R39
     - A behavioural source that multiplies a trrandom source aborted with a time step too
       small in a test circuit of the reviewer's, and a run that aborts invites another
       seed.
     - low
     - An aborted run fails the bench, and the seed is the header's. No run of the project
       has aborted.
     - ``simulate`` in bazshapesizer/benches/ngspice.py fails on any ngspice error. No test
       plants an abort.
   * - R40
     - Two common modes of every device's noise at the five corners and two crossings do
       not fit the comparator's CI allowance of 8 CPU-minutes.
     - medium
     - Not fixed. The bench keeps 144 decisions a common mode and no more (CI budget).
     - CI budget
   * - R41
     - A larger core raises the kickback, and an aim of 0.8 of the noise row covers a
       model error of 20 % where the agreement row allows 30 %.
     - medium
     - The aim follows from the model's measured error (R34). The kickback row runs at every
       corner on the resized cell.
     - comparator_kickback, ``test_search_takes_the_first_scale_that_meets_both_aims``
   * - R42
     - At ff_hot, with S1 closed while sampling as in the converter, S3's pfet_01v8_lvt
       leaks the top plate into plate A, and the sampler reads 63.5 dB of SFDR.
     - medium
     - Not fixed.
     - None. The sampler bench opens S1.
