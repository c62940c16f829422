Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan and reported only faults they could show. A second round
checked the fixes, and a later reading of the plan added one more case. A third round read the
first converter and ran cases that no bench ran, and a fourth read the plan for the drawn slice,
the model and the flow; their findings 16 to 26 are rows 17 to 27 here, in order. A fifth round
tried the landed converter from a fresh clone, read the drawn slice and its extraction, ran the
model on records it was not fitted on and read the plan for the next stages; its findings 27 to
42 are rows 28 to 43, and a later check of the back end's timing is row 44. The table keeps every
case that held, its severity, the fix or the reason for none, and the bench, test or run that
covers it. Where a cover is not built yet, the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single buffer tail with split degeneration needs 1.83 to 1.91 V at ss_cold, 1.71 V,
       because the degeneration carries the whole output common mode.
     - serious
     - One PMOS tail per side with Rdeg between the sources, a wide L = 0.15 um pair, output
       and ladder at 0.40 V. The tails copy a replica of one tail and its half of the pair,
       because a plain diode mirror lost 20 to 59% of the current at L = 0.15 um.
     - ``fe_op`` at ss_cold prints G and the worse tail's Vsd - Vdsat at +-300 mV (project row
       ``tail_margin``, at least 50 mV) and the margins at +-400 and +-450 mV; ``track_ac`` and
       ``settling`` at ss_cold.
   * - 2
     - Trim taps 8.0 mV apart read 8.1 to 8.35 mV against the 8.0 mV row once bisection error,
       unequal pair currents and the buffer gain are counted.
     - serious
     - 7.5 mV steps input-referred, sub-ladder fractions set with the res_high_po head
       resistance, ladder span set from the gain measured at tt.
     - ``trim_taps`` at tt: ``step_max_mv`` and ``range_mv`` (rows ``trim_step``,
       ``trim_range``).
   * - 3
     - Trip-point searches cost about 1,000 converter clocks a mismatch sample, over the CI
       budget at 1 to 5 s of CPU a clock.
     - serious
     - Benches budgeted in clocks. The untrimmed scan runs through the test mode over +-32 mV
       to 1 mV in six passes, the trimmed trip points are read from therm in normal mode in a
       +-4 mV bracket, trim_taps runs its codes in parallel processes, and every search bench
       sets ``minutes``.
     - Every search bench prints ``simulated_clocks`` and ``cpu_seconds``; the CI script
       prints the time of each step.
   * - 4
     - A decision within a microvolt of its trip leaves therm mid-rail at the back end's edge,
       a bridge with two thresholds passes x, and a test-mode frame is garbled.
     - serious
     - Bridges that read therm use one threshold at vdd/2, and the back end passes therm
       through two flop stages before the encoder and the scan register.
     - ``near_trip`` at tt: a test-mode run with the input a microvolt either side of a trip
       found with the T/H transparent prints ``undefined_scan_bits`` (project row
       ``near_trip_scan``, none). ``near_threshold`` at ss_hot: comparator 7's trip found in
       normal mode to a microvolt, then a ramp of 5 mV steps with one level 5 uV above it, held
       two clocks, read on the code pins through the back end (project row
       ``near_threshold_codes``, no bit neither 0 nor 1).
   * - 5
     - Two equal 1.2 GHz poles give 772 MHz, and the buffer pole falls near 0.9 GHz at ss_hot.
     - minor
     - Each pole budgeted at ss_hot, buffer load at most 380 fF.
     - ``track_ac`` at every corner (row ``track_bandwidth``).
   * - 6
     - Every I R level moves with the res_high_po corner, so the buffer and ladder common modes
       part by up to 80 mV and the preamp pairs sit off balance at their trips.
     - minor
     - +-80 mV budgeted between buffer and ladder common modes; preamp sized for a gain of at
       least 3 there; the decision bench drives the slices from the real buffer and ladder.
     - ``decision`` at every corner; ``fe_op`` prints the buffer common mode and the preamp gain
       at comparators 1, 4 and 7.
   * - 7
     - After a -400 mV decision about 5 fC lands on refp of comparator 7 at code 7, and with
       4 kohm switches 1 mV remains after 2.5 ns.
     - minor
     - Tree sized for a time constant of at most 0.25 ns at the top tap at ss_cold, with the
       sub-ladder in w = 2 um resistors (3.76 kohm).
     - ``decision`` tests comparator 1 at code 0, 4 at code 4 and 7 at code 7, both
       polarities, at every corner (row ``slice_decision``); the block bench ``trim_tree``
       prints the tree's time constant (163 ps at ss_cold).
   * - 8
     - 6.02 N + 1.76 dB does not hold at 3 bits: an ideal quantizer gives 19.5 dB, and 19.2 to
       19.6 dB on 64 samples.
     - minor
     - Budget from 19.5 dB; the model takes its sampling delay and gain from the benches.
     - ``sine64`` prints ``sndr_ideal_db`` at the samples it takes and ``sndr_model_db`` at the
       same instants; the ``model`` bench prints ``sndr_ideal_gain_db`` on its 1,024-sample record.
   * - 9
     - A 200 fF hold node gives 0.22 mV of kT/C at 85 C.
     - minor
     - Budgeted.
     - ``noise`` at every corner (stretch row ``hold_noise``).
   * - 10
     - Seven slices at 0.55 mA are 3.85 mA, not 3.55 mA.
     - minor
     - Budget corrected.
     - ``sine64`` at tt prints ``power_mw`` (row ``power``).
   * - 11
     - With its own drains the buffer output carries 575 to 635 fF, and the tracking row lands
       at 0.49 to 0.55 GHz at ss_hot.
     - serious
     - Hold node at most 160 fF, buffer pole at least 0.8 GHz with its drains, about 1.4 mA a
       side. The hold node came out at 250 to 280 fF (the source follows the gate by only
       about 0.56), and the buffer response peaking keeps the row met.
     - ``track_ac`` at every corner; ``buffer_ac`` prints the buffer's pole into the seven
       slices (project row ``buffer_pole``, at least 0.8 GHz).
   * - 12
     - Each preamp load carries both pairs' current, so the double-pair gain is 1.6, not 4.
     - serious
     - NMOS bleeds beside the load resistors take about 60% of the DC current. The pair's own
       output resistance at L = 0.15 um still capped the gain near 2, so the pairs are
       L = 0.18 um with a small cross-coupled gain boost.
     - ``fe_op`` prints ``preamp_gain_c1``, ``_c4`` and ``_c7`` (project row ``preamp_gain``,
       at least 3); ``decision`` at ss_hot and ff_cold.
   * - 13
     - A pass that restarts at t = 0 pays reset, first frame and flush, about 8,500 clocks in
       all.
     - serious
     - Restarts budgeted; normal-mode searches hold the trim pins from the bench so they pay no
       reset or serial load; trim_taps runs its codes in parallel.
     - As finding 3.
   * - 14
     - Normal mode adds the T/H pedestal that the scan never sees, so a trimmed trip can land
       3 to 5 mV from its seed, where bisection would return the bracket edge.
     - minor
     - A result within one resolution step of its bracket's edge is a failed search, which
       widens the bracket and runs again.
     - ``tests/test_trim.py`` (a trip 5 mV outside the bracket must fail); ``trim`` prints
       ``seed_distance_max_mv``.
   * - 15
     - Separate tails put their noise into the signal through Rdeg/2, 0.26 to 0.41 mV.
     - minor
     - Budgeted, G near 1.
     - ``noise`` at every corner.
   * - 16
     - The ramp's code-error count judges only samples 50 mV from every threshold, which on a
       ramp of 100 mV codes are code centres or outer samples, so a threshold 60 mV off still
       shows eight codes and no error.
     - serious
     - The ramp also counts every wrong code on samples at least 25 mV from all thresholds, and
       the number of such samples in every code.
     - ``ramp`` prints ``code_errors_inner`` (project row ``ramp_inner_codes``, none) and
       ``judged_min_per_code`` (project row ``ramp_judged_samples``, at least 5);
       ``tests/test_ramp_post.py`` plants the 60 mV case.
   * - 17
     - The ladder ends come from the bench, so the thresholds in input terms scale with 1/G.
       With the tails copying the bench current, G was 0.87 at sf, 85 C, 1.71 V, low
       resistors and 1.11 at fs, -20 C, 1.71 V, high resistors, and the ramp missed 7, 2 and 1
       inner codes at sf hot, fs cold and ff hot.
     - serious
     - The reference current comes from a Widlar sink less a fixed 50 uA, so it rises with
       temperature and falls with the resistor corner, and the tails are L = 0.16 um so that
       their output conductance balances the pair's over process.
     - ``fe_op`` prints G, H and G x H / gain_ref at every corner (project row
       ``gain_ratio``, 0.95 to 1.05); ``make crossings`` runs it and the ramp at the ten
       crossings into ``doc/crossings.md``.
   * - 18
     - Trips depend on the signal of the last 100 ns: the decision bench decided wrong at 2 mV,
       outward only, at comparators 1 and 7.
     - serious
     - The replica pair that set the tail reference sat on the hold nodes and followed the
       lower input, so after alternating full scale the tails ran 12.8% low. Its gates now sit
       on a fixed quarter of the supply, and 5 pF on the tail gates holds them against the
       source nodes' kicks.
     - ``memory`` at every corner (project row ``front_end_memory``, at most 0.4 mV);
       ``decision`` prints each trip searched between quiet levels and right after full scale,
       their difference, and each overdrive's result (project row ``decision_overdrive``, at
       most 2 mV).
   * - 19
     - The dummies were 0.65 of the switch where the specification asks for half.
     - minor
     - Half-size dummies; the pedestal is printed.
     - ``fe_op`` prints the common-mode and differential pedestal at 0 and +-300 mV at every
       corner; ``track_ac``, ``settling`` and the ramp at every corner.
   * - 20
     - trim_taps read a range of 28.67 mV against the 28 mV row, where the first round asked
       for 29 mV.
     - minor
     - The sub-ladder fractions are kept and the range is measured again on the final front
       end and the extracted slice.
     - ``trim_taps`` at tt (rows ``trim_step`` and ``trim_range``; README gives the figures
       against 7.8 and 29 mV).
   * - 21
     - The whole CI run took 118.8 minutes held to two cores, 73 s from the limit.
     - serious
     - Every search runs in one continuous transient a sample through the ngspice shared
       library, with each comparator's next level waiting only for its own last decision; the
       step and tolerance are the cheapest that the convergence studies accept (test-mode runs
       at 200 ps with xtrtol = 7 and bypass, the ramp at 100 ps with trtol = 1, settling at
       25 ps); the scan
       is seeded from the transparent gain and takes four frames a comparator; near_trip bisects;
       the block benches that no row reads moved to a configuration outside CI. The whole run
       held to two cores took 146.8 minutes at commit a358ec1 (signoff/pending, ci_time).
     - Every search bench prints ``simulated_clocks`` and ``cpu_seconds``; README gives each
       bench's cost and the whole run's minutes on two cores.
   * - 22
     - Normal-mode trips moved by up to 4.9 mV between a 20 ps and a 50 ps step.
     - serious
     - A convergence study searched the trips of comparators 1, 4 and 7 at 50, 20, 10 and 5 ps
       and at 50 and 20 ps with trtol = 1, in two orders of levels. Every normal-mode search
       runs at 50 ps with trtol = 1, which agrees with 5 ps to the study's 0.05 mV resolution.
       On the final front end trtol = 2 and 3 moved trips by 0.8 and 1.8 mV, device bypass
       0.56 mV and 100 ps 0.84 mV, and transparent trips moved at most 0.09 mV from 10 to
       200 ps, with bypass.
     - ``make step-convergence`` and ``make tolerance-study`` (README gives the tables).
   * - 23
     - The track_hold comment put the weak NOR pull-up's delay on the wrong edge.
     - minor
     - The comment now says that it delays the sampling edge.
     - Read in ``cells/track_hold.spice``.
   * - 24
     - Half-size dummies raise the held gain H, so the outer trimmed trips land near 14 mV from
       their scan seeds, outside the +-12 mV bracket.
     - serious
     - gain_ref is G x H at tt. The trim bench measures the buffer output against the input
       with the T/H transparent and sampling in the same run as the trimmed search and seeds
       that search from the scan through both fits, in a +-4 mV bracket.
     - ``trim`` prints ``normal_to_test_gain``, ``seed_distance_max_mv`` and the widest
       bracket; ``tests/test_trim.py`` checks the seeds against a known gain and offset.
   * - 25
     - code[2:0] is captured half a period after therm_sync, so the encoder has 2.5 ns, and
       the slow corner's slack would be negative.
     - serious
     - code[2:0] is registered on the falling edge after therm_sync, 3 clocks after the
       sampling instant, and the ramp and sine64 read it half a clock after that edge.
     - ``logic`` (``tb/logic_tb.sv``) checks the latency and the unchanged frames and trim
       chain against its own model, and ``ramp`` at tt still meets its rows. ``flow`` times the
       routed back end at the slow and fast corners with a 5% derate (rows ``flow_slack_slow``
       and ``flow_slack_fast``): +0.051 and +0.122 ns, against -0.166 ns at slow with code on
       the rising edge.
   * - 26
     - The sub-ladder ends built of 0.5 um units would merge to 4.0 or 4.5 um in LVS, 6% off.
     - minor
     - Each end is one resistor of its own length in the same row as the seven steps, with
       dummies at the row ends.
     - LVS of ``signoff/comparator_slice.toml``; ``trim_tree`` (block bench) prints the
       fractions.
   * - 27
     - The gain window left out the held gain and the fixed ladder ends: at G = 1.07 the ratio
       was 1.107 and an ideal quantizer gives 17.9 dB.
     - serious
     - G x H / gain_ref is held within 0.95 to 1.05 at every corner and crossing.
     - As row 17; the ``model`` bench prints ``gain_ratio`` and ``sndr_ideal_gain_db``, the SNDR
       of an ideal quantizer at that ratio, beside ``sndr_db`` at every corner (row ``sndr_model``).
   * - 28
     - ``make ramp`` in a fresh clone stopped at the missing reduced netlist, because the target
       built the RTL and the environment but not the slice's GDS and extraction.
     - serious
     - ``make ramp`` depends on the extracted slice, which depends on the GDS.
     - ``make ramp`` in a fresh clone with an empty HOME (ramp, tt: 8 codes, no code error).
   * - 29
     - The latch wiring coupled the clocks to one side: master_n 1.15 fF to lclk against 0.06 fF
       on master_p, slave_n 1.75 fF to lclkb against 0.21 fF on slave_p.
     - serious
     - Drops and trunks of every differential pair on coordinates mirrored about the slice's axis,
       vss shields between the clock buses and the latch outputs, in a repaired drawing (commit
       880b120), not yet in the converter benches because trim_taps on it misses trim_step in
       every search variant tried (README, A repaired drawing).
     - ``layout/coupling.py`` on the repaired drawing: every pair within 0.2 fF or 10% of its
       twin; ``signoff/pending`` (slice_layout_repair).
   * - 30
     - vip ran beside nbias (11.2 fF against 0.37 fF on vin).
     - serious
     - The through-buses stack vss, vip, vss, vin, vss with nbias beyond the last vss, in the
       repaired drawing.
     - ``layout/coupling.py``: 0.37 against 0.38 fF on the repaired drawing; ``signoff/pending``
       (slice_layout_repair).
   * - 31
     - The reducer merged fingers across schematic devices, so the kit's width-dependent corner
       terms and body resistors differed from the extractor's netlist.
     - serious
     - A reducer that merges within one schematic device (commit 7d08346) was built. With the
       slave's starting state set, the check found the merged netlist in use within its 0.008 mV
       bracket of Magic's, so the merged netlist stays; the 0.34 mV came from the first check's
       set-up.
     - ``make reduction-check`` (reduction_trip_difference_mv at most 0.1 mV, tt and ss_hot).
   * - 32
     - Trips carry their history: the order of levels moved comparator 4 by 0.89 mV, a full-scale
       sample moved trips 0.4 to 1.6 mV, and trim_taps' steps spread over search variants.
     - serious
     - ``make memory-study`` measured the depth and named the mechanisms: the next level pulls an
       unresolved master, and the slave's held decision kicks the master. The preamp's overload
       adds nothing on the slice alone with 15 fF of wiring, so no clamp was added. The clock
       buffer now starts the T/H's tracking 0.65 ns later at tt (a late copy of th_b, 0.9 to
       1.5 ns after the latch edge over the corners), which takes the next level's pull out of
       the trips at tt and leaves the preamp's recovery from the previous level, largest at
       ss_hot. The rest of the spread was the time step at the sampling edge, which moved held
       samples of +-300 mV by up to 1.2 mV; trim_taps forces time points there.
     - Project row ``decision_memory`` (decision bench, at most 0.5 mV at every corner), on
       ``signoff/pending`` with its best figure; ``make trim-taps-orders`` for trim_taps' two
       orders (every trip within 0.125 mV); studies/startup_drift.sp and
       startup_drift_grid.sp for the time step.
   * - 33
     - The model's settling came from an AC pole and cannot describe the settling bench's error.
     - serious
     - Waits for the model's settling table.
     - Not built (``signoff/pending``, model_settling).
   * - 34
     - Tails, bleeds, latch rows and the boost pair had no end dummies, and the quads sat off the
       axis.
     - minor
     - A dummy at each end of every matched row; both quads and every input device centred on the
       axis, in the repaired drawing.
     - ``signoff/pending`` (slice_layout_repair).
   * - 35
     - A 64-sample record with a cycle count prime to 64 cannot see frequency, so the agreement
       row moves in steps.
     - minor
     - Waits for the sine bench's code comparison.
     - Not built (``signoff/pending``, sine64_code_comparison).
   * - 36
     - Drawing the buffer breaks buffer_pole.
     - serious
     - Waits for the drawn front end.
     - Not built (``signoff/pending``, front_end_layout).
   * - 37
     - Through-buses cannot be mirrored without a crossover shorting neighbouring slices.
     - serious
     - Only drops and trunks are mirrored; the buses get equal neighbours and via counts (repaired
       drawing).
     - ``layout/coupling.py`` on the repaired drawing; ``signoff/pending`` (slice_layout_repair).
   * - 38
     - One conditioning sample does not remove the order of levels.
     - serious
     - The memory study shows the order acts through the next level's pull on an unresolved
       master, not the levels before, so conditioning samples do not remove it. The later
       tracking edge removes that pull at tt (comparator 4's order difference 0.19 mV).
     - ``make memory-study``; memory_order (design notes, Trip memory).
   * - 39
     - The CI budget's arithmetic: one comparator a process cannot hide the decision latency.
     - serious
     - trim_taps runs in eight processes, two groups of neighbouring comparators (four and three,
       so that each process hides the decision latency) times four chains of codes. Without the
       grid at the sampling edge the chains moved trips by up to 0.9 mV; with it the two orders
       of the split agree within 0.125 mV.
     - ``benches/trim_taps.py --groups 2 --chains 4`` in CI; ``signoff/pending`` (ci_time).
   * - 40
     - A listed top cell hides its children.
     - serious
     - Waits for the top cell; lestrel_core stays unlisted.
     - Not built (``signoff/pending``, lestrel_core_layout).
   * - 41
     - The preamp bandwidth budget is out of reach by layout alone.
     - minor
     - The aim is 400 MHz at ss_hot, judged by the memory row. The repaired drawing reaches 328
       MHz.
     - slice_gain (``signoff/comparator_slice.toml``); ``signoff/pending`` (preamp_bandwidth).
   * - 42
     - A stale held gain in the plan (1.024 against 1.039).
     - minor
     - Corrected in the plan; gain_ref stays 1.052.
     - fe_op, row ``gain_ratio``.
   * - 43
     - A reduction check at comparator 4 cannot see the front end's gain.
     - minor
     - Waits for the drawn front end.
     - Not built (``signoff/pending``, front_end_layout).
   * - 44
     - The SDC took therm as settled 1.0 ns after the mean clock arrival; it settles up to
       2.23 ns after the clk edge.
     - minor
     - therm's delays count from the clk pin: max 2.3, min 0.9 ns.
     - Rows ``therm_arrival``, ``therm_earliest``; ``flow``.
