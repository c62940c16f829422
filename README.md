# Lestrel

Lestrel is a 3-bit, 200 MS/s flash ADC on SKY130 that reads out one compute-in-memory column. A
differential track-and-hold samples the column driver, a degenerated PMOS buffer drives seven
comparators, and each comparator compares the buffer output with its own tap of a resistor
ladder. That tap comes from a fine sub-ladder with a 3-bit trim, so every comparator's reference
can be moved in 7.5 mV steps (input-referred) to cancel its offset. A SystemVerilog back end
turns the thermometer code into binary. In test mode it holds the T/H transparent and shifts the
raw thermometer code out, so that a tester can find every trip point and write the trim.

```
            500R   +----------+   +-----------+      +------------------------+
 vinp/vinn --/\/\--| track    |---| input     |--+-->| comparator_slice x7    |--therm[6:0]-->+
                   | _hold    |   | _buffer   |  |   |  preamp, master latch, |               |
                   +----^-----+   +-----------+  |   |  slave latch, to-CMOS, |   +-----------v--+
                        | th gate                |   |  trim sub-ladder+mux   |   | back end (SV)|
 clkp/clkn --> clock_buffer --- latch clocks --------->                        |   | encoder,     |
                  |  CMOS branch ----------------+   +-----------^------------+   | test mode,   |--> code[2:0]
                  +--> clk_digital ------------------------------|--------------->| trim reg     |--> scan_out
 vrefp/vrefn --> ref_ladder (8 segments, dummy ends) -- taps ----+    trim[20:0] <|              |
 ibias ------> bias mirrors in every block                              transparent <-+--------------+
```

Full scale is 800 mV differential (one LSB is 100 mV) at a 0.45 V input common mode, from a
500 ohm source per side. The supply is 1.71 to 1.89 V over -20 to 85 C. The clock, the ladder
ends and a 100 uA bias come from the bench. The ladder ends sit at 0.40 V +- 0.2 gain_ref, where
gain_ref (1.052) is the normal-mode gain from the source to the buffer output at tt, that is the
buffer gain G times the T/H's held gain H. The buffer's bias follows temperature and the
resistor corner so that G x H stays within 5% of gain_ref at every corner and crossing.

## Results

Every figure below comes from ngspice, the model, Icarus or OpenROAD through the bench named, in
the whole run of commit 4b9fb56 (`.ci/run` in a fresh clone, empty HOME, all eight cores, 44.0
minutes), which has the T/H's later tracking edge and trim_taps split with time points forced at
the sampling edges. The CI runs of commits b5129ee and f00c108 (the same converter, therm's input delays in the
back end's SDC changed, the therm_arrival bench added) read every figure of that run again except
dnl_trimmed and the flow's slack, which the table gives from it, and gave the therm rows. Rows whose figures did not change since the runs of commits eaa0fc1 and
5d9a846 read the same there. The comparator slice is the extracted one (the first drawing, its
fingers merged) in every converter bench (ramp, trim, trim_taps, decision, therm_arrival, near_trip,
near_threshold, sine64) and in the block benches that load the buffer; the T/H, buffer, ladder
and clock buffer are schematics with estimated wire loads. The mismatch rows take 8 fixed-seed
samples at tt. "Every corner" means tt, ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C) and
ff_cold (1.89 V, -20 C), with the resistors and capacitors at their matching corner. A trip
figure carries its search's resolution (see Trip accuracy). The project row decision_memory
still misses (0.375 to 2.125 mV, below).

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| function_typical: ramp code errors | 0 | 0 | ramp, tt (extracted slice, 100 ps step, trtol = 1) |
| function_corners: ramp code errors | 0 | 0 at every corner | ramp (extracted slice, 100 ps step, trtol = 1) |
| all_codes | 8 | 8 at every corner | ramp (extracted slice) |
| dnl_trimmed | 0.2 LSB | 0.033 LSB worst of 8 samples (0.019 to 0.033, sample 2), 0.167 LSB margin, CI runs of commits b5129ee and f00c108 (the same figure twice); 0.030 LSB in the run of 4b9fb56, with the same design and bench (the cause of the 0.003 LSB move, 0.3 mV on one trip, was not found; the CI run's Python was Debian's 3.13 with NumPy 2.5.5, the earlier run's was not recorded); trips to 0.25 mV at 50 ps with trtol = 1, one-clock windows, no sampling-edge grid, levels interleaved up the comparators (the order of levels and the grid move a trip by up to about 1 mV, 0.01 LSB, far inside the margin) | trim, tt (extracted slice) |
| dnl_untrimmed (stretch) | 0.35 LSB | 0.195 LSB worst of 8 samples (0.073 to 0.195), 0.155 LSB margin; scan trips to 2.5 mV (+-1.25 mV) at a 200 ps step with xtrtol = 7 and bypass, so a width to +-0.025 LSB | trim, tt (extracted slice) |
| trim_step | 8.0 mV | 7.70 mV, 0.30 mV margin, steps from 7.19 to 7.70 mV; trips to 0.1 mV at 50 ps with trtol = 1 and time points forced at the sampling edges, eight processes; the levels going down read 7.75 mV, one transient 7.65 mV in either order (run of commit 4b9fb56) | trim_taps, tt (extracted slice) |
| trim_range | 28 mV | 29.19 mV, 1.19 mV margin: the offset that the trim corrects to within half a step on each side (the tap itself travels 3.5 steps either way from the middle of its eight codes, and the half step of the last code is added); same run and trips; 29.19 mV going down, 29.10 mV in one transient | trim_taps, tt (extracted slice) |
| track_bandwidth | 600 MHz | 895 MHz (ff_cold) to 1022 MHz, 295 MHz margin | track_ac, every corner (schematic front end, extracted slices as load) |
| buffer_settling | 12.5 mV | 0.61 (ff_cold) to 1.45 mV (ss_cold), 25 ps step (0.602 against 0.606 mV at 10 ps, ff_cold, before the later tracking edge) | settling, every corner (schematic front end, extracted slices as load) |
| slice_decision | 0 wrong | 0 at every corner at 3 mV past the quiet trip (trips to 0.25 mV at 50 ps with trtol = 1, two-clock windows) | decision (extracted slice) |
| power | 18 mW | 14.16 mW, 3.84 mW margin | sine64, tt (extracted slice, 50 ps step) |
| hold_noise (stretch, .noise estimate) | 0.5 mV | 0.27 (ss_cold) to 0.32 mV (ss_hot) | noise, every corner (schematic front end, extracted slices as load) |
| bubble_tolerance | 1 LSB | 1 LSB | encoder (Icarus) |
| sndr_model | 17.5 dB | 18.72 (ff_cold) to 19.61 dB (ss_hot), 1.22 dB margin; 1,024 samples of 509 cycles, trim codes from typical (code 4 for all seven) | model, every corner (Python model; parameters from block simulations of the schematic front end with extracted slices) |
| model_agreement | 1 dB | 0.000 dB (model and transistors both 19.388 dB), 1.0 dB margin | sine64, tt (extracted slice, 50 ps step; model from block simulations at tt, untrimmed) |
| logic_bench | 0 failures | 0 failures in 10,309 checks | logic (Icarus, against the bench's own reference model) |
| logic_reset | 0 outputs | 0 unknown outputs after reset | logic (Icarus) |
| flow_violations | 0 | 0 (DRC, antenna and unrouted nets) | flow (OpenROAD, sky130hd, routed) |
| flow_slack_slow, flow_slack_fast | 0 ns | +0.080 ns (slow, ss 100 C 1.60 V) and +0.089 ns (fast), with a 5% derate and therm's input delays of 0.9 to 2.3 ns from the clk pin (CI run of commit b5129ee, and make flow before it) | flow (OpenROAD, sky130hd, routed) |

The project adds rows of its own for the design review's cases. They hold at every corner
unless a corner is named.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| ramp_inner_codes: wrong codes 25 mV from every threshold | 0 | 0 at every corner | ramp (extracted slice, 100 ps step, trtol = 1) |
| ramp_judged_samples: fewest judged samples in a code | 5 | 10 at every corner | ramp (extracted slice) |
| gain_ratio: G x H / gain_ref | 0.95 to 1.05 | 0.981 (ss_hot) to 1.038 (ff_cold), 0.012 margin; 10 ps step (1.039 at 5 ps, ff_cold) | fe_op (schematic front end, extracted slices as load) |
| front_end_memory: +-300 mV held after full scale against after quiet samples | 0.4 mV | 0.015 (ff_cold) to 0.258 mV (ss_cold), 0.142 mV margin | memory (schematic) |
| bias_loop_overshoot, bias_tail_overshoot | 10% | 0% at every corner | bias_step (schematic) |
| decision_overdrive: smallest overdrive decided right, and every larger one | 2 mV | 0.5 (ff_cold), 1.0 (tt) and 2.0 mV (ss_cold, ss_hot), no margin at the slow corners; overdrives of 3, 2, 1 and 0.5 mV from quiet trips to 0.25 mV at 50 ps with trtol = 1, each overdrive level right after an opposite full-scale sample; the same figures with time points forced at the sampling edges (decision_grid); the order of the search was not varied, so at the slow corners, where it sits on its limit, it is a figure of this one search | decision (extracted slice) |
| tail_margin: buffer tail Vsd - Vdsat at +-300 mV | 50 mV | 175 mV | fe_op, ss_cold (schematic front end) |
| buffer_pole | 0.8 GHz | 0.82 GHz (ss_hot, 2% margin) to 1.18 GHz | buffer_ac (schematic buffer, extracted slices as load) |
| therm_arrival: latest therm crossing after clk_digital's rising edge, 3 mV past each quiet trip right after opposite full scale | 2.3 ns (the SDC's max input delay) | 1.684 (ff_cold) to 2.226 ns (ss_hot), 0.074 ns margin; quiet trips to 0.25 mV, levels interleaved up the comparators, each check right after an opposite full-scale sample; 2.249 ns at ss_hot at 25 ps; with the comparators taken from 7 down to 1, 2.219 (ss_hot) and 1.882 ns (tt) against 2.226 and 1.893 (therm_arrival_down) | therm_arrival (extracted slice, 50 ps step, trtol = 1; CI run of commit b5129ee, the same figures as signoff sim before it) |
| therm_earliest: earliest therm crossing after a full-scale decision | at least 0.9 ns (the SDC's min input delay) | 1.077 (ff_cold) to 1.530 ns (ss_cold) | therm_arrival (the same runs; 1.262 at tt, 1.425 at ss_hot) |
| preamp_gain_c1, _c4, _c7 | 3 | 3.43 (ff_cold) to 4.89 | fe_op (extracted slice, schematic buffer and ladder) |
| near_trip_scan: undefined scan bits | 0 | 0, with the input 1 uV either side of a trip searched to 1 uV at a 200 ps step with xtrtol = 7 and bypass (transparent trips at that setting lie within 0.05 mV of 10 ps) | near_trip, tt (extracted slice) |
| trim_load: codes read back wrong | 0 | 0 in every sample | trim, tt (extracted slice) |
| near_threshold_codes: code bits neither 0 nor 1 | 0 | 0, on a ramp of 5 mV steps with one level 5 uV above comparator 7's trip searched to 1 uV (at 50 ps with trtol = 1, which agrees with 5 ps to 0.05 mV; codes 6666767777: the near level decided 7 and then 6) | near_threshold, ss_hot (extracted slice, 50 ps step, trtol = 1) |
| slice_preamp_gain (comparator_slice.toml) | 3 | 3.33 (ff_cold) to 5.63 | slice_gain (extracted) |

Other figures: the decision bench's trips searched right after a full-scale sample of either
sign lie at most 0.375 (ff_cold), 0.625 (tt), 1.625 (ss_cold) and 2.125 mV (ss_hot) from the
quiet ones at comparators 1, 4 and 7 (decision_memory, the run of commit 4b9fb56, extracted
slice, searches to 0.25 mV at 50 ps with trtol = 1). The trim
bench seeds its scan within 6.3 to 16.3 mV of the untrimmed trips (bracket +-20 mV) and its
trimmed search within 1.1 to 2.1 mV of the trimmed trips (bracket +-4 mV); no search widened
(trim, tt, 8 samples, extracted slice, run of commit eaa0fc1; not read again since).
The design review (row 20) asked the final front end for a largest trim step of at most 7.8 mV
and a range of at least 29 mV, short of the rows' 8 and 28 mV; trim_taps reads 7.70 and
29.19 mV (the run of commit 4b9fb56, split, grid forced), so both targets are met. A comparator's therm output crosses mid-rail at the latest 1.893 (tt), 2.001 (ss_cold),
2.226 (ss_hot) and 1.684 ns (ff_cold) after the rising edge of clk_digital, 3 mV past its quiet
trip right after an opposite full-scale sample, and at the earliest 1.077 ns (ff_cold) after a
full-scale decision (therm_arrival, whole converter, extracted slice, 50 ps step with trtol = 1;
2.249 ns at ss_hot at 25 ps). The back end's first flop takes therm on the falling edge, 2.5 ns
after the rising one at the clk pin, so the latest decision leaves it about 0.27 ns there, not
the half period that the timing plan counted on (signoff/pending). The back end's SDC counts
therm's input delays from the clk pin, max 2.3 ns and min 0.9 ns, and the rows therm_arrival and
therm_earliest hold the bench to those numbers; the routed back end meets setup on these paths
with +0.080 ns at the slow Liberty corner, the clock tree's 0.55 ns latency included (make flow). The 64-sample sine at 97 MHz
gives 19.39 dB (sine64, tt, extracted slice, 50 ps step with trtol = 1, run of commit 4b9fb56),
where an ideal quantizer sampling the source at the clock edges gives 19.61 dB.

The drawn slice alone (`signoff run signoff/comparator_slice.toml`, the run of commit 4b9fb56) ends
`SIGNOFF PASS`: DRC clean, LVS match, extraction, its gain row at every corner and its layout
fault caught.

### Crossed corners

`make crossings` runs each block's shortest bench and the ramp at ten crossings of process
against supply, temperature and the passives, and writes `doc/crossings.md` (generated, with
its generator in crossings/). Its last run (commit 017633a, final front end, extracted slice, 110
minutes of wall time two runs at a time, 218 CPU minutes) met every row that its benches feed
at every crossing:

| Figure | Over the ten crossings | Row |
|---|---|---|
| ramp: codes seen, code errors, inner code errors | 8, 0, 0 at every crossing | 8, 0, 0 |
| gain_ratio (fe_op) | 0.965 (sf hot) to 1.020 (tt at -20 C) | 0.95 to 1.05 |
| preamp gain, comparators 1, 4 and 7 (fe_op) | 3.18 (sf hot) to 4.65 | 3 |
| tail margin (fe_op) | 138 mV (ss cold, low resistors) and up | 50 mV |
| tracking bandwidth (track_ac) | 739 MHz (ff hot at 1.71 V) to 1107 MHz | 600 MHz |
| buffer pole (buffer_ac) | 0.83 GHz (ff hot at 1.71 V) to 1.16 GHz | 0.8 GHz |
| settling error (settling) | 0.58 to 1.53 mV (fs cold) | 12.5 mV |
| buffer output common mode (fe_op) | 331 to 496 mV (ff hot, high resistors) | within 80 mV of 400 mV (budget) |

The output common mode at ff hot with high resistors (496 mV) lies 96 mV from the ladder, past
the 80 mV budget that no row holds; the preamp gain there still reads 3.23. On the first
converter (commit 21f9169, schematic slice) the ramp had missed 7, 2 and 1 inner codes at sf
hot, fs cold and ff hot with 1.71 V, and the preamp gain had fallen to 2.4 where the buffer's
common mode moved; the front-end repairs (design review rows 17 and 18) mended both.

### Simulation cost

The CI run of commit f00c108 (the design of b5129ee; fresh clone, empty HOME, eight cores) took
70.9 minutes of CI's own time (4,252 s by `.ci/run`'s stamps, 498 core minutes of user time),
over the 60-minute bar, with every figure equal to the run of b5129ee (76.2 minutes, 538 core
minutes). Jobs over 20 minutes: trim_taps 37 (150 core minutes of ngspice CPU), the ramps 28 to
32, the first three trim samples 28 to 30 (trim 113 core minutes in all), and decision at
ff_cold 20 (decision 70 core minutes). therm_arrival started at 53 minutes: four jobs of 10 to
13 minutes, 46 core minutes. The benches that these runs share with the run of commit 66e8a10
below took about one and a half to two times its CPU time with no change to them (trim_taps 150
against 91 core minutes, decision about 1,050 s a corner against about 600); the cause was not
found.

The run of commit 66e8a10 (the same design, later documents) took 38.9 minutes of CI's own time
on this 8-core machine (2,331 s by `.ci/run`'s own stamps, 262 core minutes of user time), with
every figure equal to the run of commit 4b9fb56, which took 44.0 minutes (2,639 s, 288 core
minutes) and whose jobs the table gives; in the later run trim_taps took 23.1 minutes and 91
core minutes, the ramps 17 to 19 and decision 9 to 11. The jobs started in the order
of the rows: the four ramps, the first three trim samples and trim_taps, whose eight processes
shared the eight cores with seven other jobs, so that it was still the longest job:

| Bench | Jobs | Wall time a job | Core minutes (command benches, ngspice's own CPU) |
|---|---|---|---|
| trim_taps | 1, eight processes | 25.1 min | 100 (856 clocks); 58 on a machine less loaded |
| trim | 8 samples | 18 to 19 min (the first three), 10 to 11 (the rest) | 72 (330 clocks a sample) |
| ramp | 4 corners | 18 to 20 min | |
| decision | 4 corners | 10 to 13 min | 44 (193 to 225 clocks a corner) |
| sine64 | 1 | 5 min | |
| fe_op, model, near_threshold, near_trip, flow, settling | | 1 to 3 min | 9 (model, near_threshold, near_trip) |

One job runs over 20 minutes and two kinds come close: trim_taps (25.1), and the ramps and the
first trim samples, which share the machine with trim_taps' eight processes. Held to two cores
the run would need about 145 to 150 minutes (its core minutes over two); that was not run here
(signoff/pending, ci_time). The run of commit 449d7e9, with trim_taps in one transient, took 54.8
minutes, trim_taps 52 of them.

Every search bench runs each of its searches in one continuous transient and prints the clocks
it simulates and the CPU seconds of its ngspice runs. The whole `.ci/run` held to two cores
(`taskset -c 0,1`, a fresh clone with an empty HOME, commit a358ec1) took 146.8 minutes, against
the 100 minutes that a two-core CI machine allows. Its benches took these core minutes (wall
time of each job, one job a core):

| Bench | Clocks | Core minutes | What it costs and why |
|---|---|---|---|
| trim | 330 a sample | 112 (13.3 to 14.7 a sample) | the scan at 200 ps with xtrtol = 7 and bypass, 4 frames a comparator; the trimmed search at 50 ps with trtol = 1, one-clock windows |
| trim_taps | 649 | 62 | 56 trips to 0.1 mV at 50 ps with trtol = 1, two-clock windows, in one transient |
| decision | 130 to 153 a corner | 53 | quiet and after-full-scale searches to 0.25 mV and the overdrive checks |
| ramp | 176 a corner | 28 | 100 ps (this run with xtrtol = 7 and bypass, since undone, see Trip accuracy) |
| fe_op | | 13 | 10 ps step, which the held gain needs |
| settling, sine64, near_trip, noise, memory, others | | 21 | settling at 25 ps, sine64 at 50 ps with trtol = 1, near_trip at 200 ps with xtrtol = 7 and bypass |

That run was before the model, flow, logic and near_threshold benches and two more faults came
in. The six-core run of commit eaa0fc1, which has them, took 85 minutes and 305 core minutes of
benches (model 7, near_threshold 6, flow 5), and the ramp's return to trtol = 1 adds about 28, so
about 170 minutes are expected for the released commit on two cores. The normal-mode searches need
50 ps with trtol = 1 (Trip accuracy), and trim_taps alone is an hour of one core. This stays on
`signoff/pending` (ci_time).

## Trip accuracy and the time step

Every trip is a bisection in one continuous transient, so its accuracy is the search's
resolution plus whatever the time step and the levels before it add. Three studies measured
that, all at tt, mismatch-free, on comparators 1, 4 and 7 at code 4, searched to 0.05 mV.

`make step-convergence`, normal mode, ran on the first front end with the schematic slice,
before the front-end repairs and the drawn slice. Each step is compared with 5 ps in the same
order of levels.

| Largest step, trtol | Worst move against 5 ps | Order difference (comparator 4) | CPU s, one search |
|---|---|---|---|
| 5 ps, 7 (reference) | 0 | 1.69 mV | 724 |
| 10 ps, 7 | 0.00 mV | 1.69 mV | 452 to 465 |
| 20 ps, 7 | 0.09 mV | 1.78 mV | 262 to 265 |
| 20 ps, 1 | 0.00 mV | 1.69 mV | 317 to 320 |
| 50 ps, 7 | 4.50 mV | 2.95 mV | 129 to 136 |
| 50 ps, 1 | 0.00 mV | 1.69 mV | 196 to 197 |

`make tolerance-study`, normal mode, final front end and extracted slice, against 50 ps with
trtol = 1 in the same order (the order difference is between the two orders of one case):

| Case | Worst move | Order difference | CPU s, one search |
|---|---|---|---|
| 50 ps, trtol 1, two-clock windows (reference) | 0 | 0.89 mV | 322 to 324 |
| 50 ps, trtol 2 | 0.80 mV | 0.89 mV | 265 to 266 |
| 50 ps, trtol 3 | 1.78 mV | 2.02 mV | 231 to 237 |
| 50 ps, trtol 1, one-clock windows | 0.47 mV | 0.75 mV | 166 to 169 |
| 50 ps, trtol 1, device bypass | 0.56 mV | 0.80 mV | 315 to 321 |
| 100 ps, trtol 1 | 0.84 mV | 0.89 mV | 334 to 336 |
| 100 ps, trtol 1, device bypass | 0.42 mV | 0.94 mV | 232 to 237 |

In this table a case's worst move is against the reference in the same order of levels. The
cases below the reference ran at commit 152994f's design (tolerance_study, tt, 8 cores loaded),
where the reference's order difference and the worst moves of trtol 2 and 3 repeated those
above. None of the cheaper cases
keeps the trips within 0.25 mV, so normal-mode searches stay at 50 ps with trtol = 1 and no
bypass.

The transparent cases of `make step-convergence` (final front end, extracted slice, each level
held three clocks and decided a clock before its end) found the same trips, -304.57, +4.90 and
+314.41 mV, at 10 ps, at 50 ps with either tolerance and at 100 ps; with device bypass the
worst move against 10 ps was 0.09 mV at 100 ps and 0.05 mV at 200 ps, at a sixth of 10 ps's
CPU. A held level seen through the transparent T/H does not depend on the step.

ngspice gives a deck that holds XSPICE devices (the back end's bridges and d_cosim) trtol = 1
unless the option xtrtol names another value. The runs with the back end (the scan, near_trip,
the ramp and sine64) therefore ran at trtol = 1 until now, whatever their options said. The
test-mode runs now name xtrtol = 7 and take 200 ps with bypass, the setting of the transparent
cases above. The ramp took 100 ps with xtrtol = 7 and bypass for one run: against trtol = 1 it changed
three codes of 166 at tt, each within 10 mV of a trip, but at ff_cold comparator 1 fired from
-350 mV and 4 samples 25 mV or more from a threshold took a wrong code (ramp, commit a358ec1),
so the ramp is back at trtol = 1. The test-mode scan kept xtrtol = 7 with bypass: over the 8
mismatch samples at tt its untrimmed trips lie within 0.05 mV of those found at trtol = 1 and
100 ps, with the same codes (trim, commits 3bceff1 and a358ec1). It runs at tt only. sine64 keeps
trtol = 1 at 50 ps.

A trip figure carries half its search's resolution either way (scan 2.5 mV, trimmed trips and the
decision bench 0.25 mV, trim_taps 0.1 mV). Two more things moved trips, and both are now dealt
with in trim_taps (design notes, Trip memory):

- The level after a decision. `make memory-study` (run on the slice as first drawn, commit
  310995a) found that the order of the levels acts through the level after a decision: the T/H
  started to track the next level 0.54 ns after the latch edge, while a master with a
  trip-level input was still near balance, and the next level's swing decided it (comparator 4's
  order difference 0.80 to 0.89 mV at tt). The clock buffer now starts the tracking phase 0.9
  (ff_cold) to 1.5 ns (ss_cold) after the latch edge, which leaves comparator 4's order
  difference at 0.19 mV at tt (memory_order: extracted first drawing, 50 ps with trtol = 1, trips to
  0.05 mV, the same at 25 and 12.5 ps), the memory of the previous level. That memory
  grows at the slow corners, where the preamp has less time to recover (decision_memory, on
  signoff/pending).
- The time step at the sampling edge. With a 50 ps largest step and trtol = 1 the held level of a
  periodic +-300 mV input wanders by up to 1.2 mV from sample to sample (studies/startup_drift.sp,
  tt), and a smaller step does not cure it (25 ps no better, 12.5 ps still 0.4 mV off). Time
  points forced every 10 ps from 0.4 to 1.0 ns after each falling clock edge, as the model bench
  already did, hold it within 0.03 mV (startup_drift_grid.sp). trim_taps forces them; the
  decision, trim and near_threshold benches do not yet (the decision bench with them,
  decision_grid, gives the same decision_overdrive and memory figures within 0.25 mV).

With both, trim_taps' two orders of levels give every trip within 0.125 mV of each other, and
trim_taps runs in eight processes (trim_taps, `--groups 2 --chains 4`; tt, extracted first drawing,
50 ps with trtol = 1 and the grid, trips to 0.1 mV; design notes, trim_taps reproducible and split).

## The drawn slice

![comparator slice](doc/comparator_slice.png)

The comparator slice is drawn by `layout/comparator_slice.py` with klayout.db: 48.00 x 149.57 um
(7,180 um2), the four preamp input devices in common-centroid quads with end dummies, the tails
interdigitated, the latches mirrored about the slice's axis and the sub-ladder in one row.
`signoff/comparator_slice.toml` checks it alone: DRC clean in the kit's KLayout deck and Magic's
rules, LVS match, 842 fF of extracted wiring, and the preamp gain of the extracted slice at
every corner. Every converter bench simulates the extracted slice, with the fingers that Magic
extracts one by one merged back into multi-finger devices (125 transistors into 72), which
cuts the cost of a converter clock by 40%. `make reduction-check` compares that merged netlist
with Magic's own on a single decision of the slice alone (The reduced netlist, below).

### A repaired drawing, not yet in the converter

A second drawing of the slice (commit 880b120) mirrors the drops and trunks of every
differential pair about the slice's axis at x = 24 um, stacks vss, vip, vss, vin, vss (and the
same for the clocks) in every channel that holds a through-bus with nbias beyond the last vss,
centres both quads and every input device on the axis, puts a dummy at each end of every matched
row, runs the preamp trunks on met4 and labels every inner net. It is 48.00 x 178.61 um
(8,574 um2), and `signoff run signoff/comparator_slice.toml` ended SIGNOFF PASS on it with the
quad fault caught. Its extracted couplings (`python3 layout/coupling.py`, Magic's netlist, fF,
first net / second net, twins matched within 0.2 fF or 10%):

| Pair | To | First drawing (in use) | Repaired drawing |
|---|---|---|---|
| vip / vin | nbias | 11.20 / 0.37 | 0.37 / 0.38 |
| vip / vin | vdd | 0.10 / 0.21 | 0.09 / 0.09 |
| pre_p / pre_n | lclk | 0.16 / 0.29 | 0.01 / 0.01 |
| pre_p / pre_n | lclkb | 0.09 / 0.00 | 0.01 / 0.00 |
| pre_p / pre_n | nbias | 1.18 / 1.25 | 0.79 / 0.79 |
| pre_p / pre_n | vdd | 0.25 / 0.08 | 0.00 / 0.00 |
| master_p / master_n | lclk | 0.06 / 1.15 | 0.23 / 0.30 |
| master_p / master_n | lclkb | 0.12 / 0.37 | 0.31 / 0.24 |
| master_p / master_n | vdd | 0.07 / 2.37 | 0.00 / 0.00 |
| slave_p / slave_n | lclk | 0.21 / 0.19 | 0.22 / 0.37 |
| slave_p / slave_n | lclkb | 0.21 / 1.75 | 0.21 / 0.17 |
| slave_p / slave_n | vdd | 2.47 / 0.13 | 0.00 / 0.00 |
| source_a / source_b | nbias | 0.22 / 0.50 | 0.20 / 0.22 |
| source_a / source_b | vdd | 27.80 / 33.86 | 24.74 / 26.03 |
| master_p, master_n / slave_p, slave_n | each other (same side, crossed) | 0.40, 0.57 / 0.11, 0.48 | 0.64, 0.58 / 0.15, 0.18 |
| all 20 rows to the clocks, nbias and vdd | matched | 12 | 20 |

Rows where every figure is below 0.02 fF in both drawings (vip and vin to the clocks, source_a
and source_b to the clocks, the latches to nbias) are left out.

Preamp bandwidth (slice_gain, Magic's netlist):

| Corner | Schematic | First drawing (in use) | Repaired drawing |
|---|---|---|---|
| tt | 657 MHz | 371 MHz | 442 MHz |
| ss_cold | | 278 MHz | 332 MHz |
| ss_hot | 478 MHz | 276 MHz | 328 MHz |
| ff_cold | | 551 MHz | 659 MHz |

The wiring on each preamp output fell from 42.8 and 42.1 fF to 26.8 and 27.6 fF, short of the
15 fF that 400 MHz at ss_hot would need (about 10 fF, design notes).

Its slave's trunks were first drawn beside the master's, which put 3.6 and 2.8 fF between each
master output and the slave output of the same side and 4.4 mV of hysteresis on a single
decision at tt (reduction_check, 5 ps step: 2.78 mV after a low decision, 7.16 mV after a high
one). They now run 10.56 um from the axis, crossed, with vss between the two latches' tracks and
a grounded resistor between their loads, and each master track runs beside its own slave output
under the slave, which cancels the kick of the slave's input pair (0.61 mV of hysteresis without
it). The single decision of the slice alone then trips at 4.686 and 4.694 mV after a low and a
high decision at tt (static trip 3.729 mV), 4.571 mV after either at ss_hot and 4.307 and
4.408 mV at ss_cold, against 5.623 and 5.381 mV on the first drawing at tt (reduction_check,
Magic's netlist, 5 ps step, trips to 0.01 mV, no move at 2.5 ps; at ff_cold the check could not
set the slave's starting state and did not run).

The repaired drawing does not yet replace the first one in the converter benches, because
trim_taps on it reads a largest step of 8.25 to 8.64 mV against the row's 8.0 mV in every search
variant tried, with the steps of one comparator spread over about 2 mV (trim_taps at tt, extracted
repaired slice with its fingers merged into the schematic's devices):

| Variant | step_max_mv | range_mv | step_min_mv | Clocks, CPU s |
|---|---|---|---|---|
| one transient, levels up (the CI bench), 50 ps | 8.350 | 28.350 | 6.450 | 649, 1,462 |
| one transient, levels down, 50 ps | 8.350 | 28.750 | 6.350 | 649, 1,467 |
| four chains of codes, up, 50 ps | 8.637 | 28.419 | 6.550 | 820, 1,865 |
| four chains, up, 25 ps | 8.250 | 28.350 | 6.650 | 820, 3,469 |
| four chains, down, 50 ps, decided on the first clock of two | 8.250 | 28.919 | 6.675 | 820 |

Those variants ran before the T/H's later tracking edge and without time points forced at the
sampling edges. With both (commit 4b9fb56 and this drawing's layout and reducer files, in a
separate work tree), trim_taps split into eight processes reads 7.825 and 29.081 mV on it with
the levels up and 7.75 and 28.931 mV with them down (tt), inside both rows, and the decision
bench reads 1.125 (tt) and 0.875 mV (ss_cold, ss_hot and ff_cold) of memory, against 0.375 to
2.125 mV on the first drawing. Its ramps, fe_op and sine64 meet their rows; its trim samples,
near_threshold, near_trip and faults have not been run on it, nor a whole sign-off, so it stays
out of the converter for now (signoff/pending, slice_layout_repair).

### The reduced netlist

`make reduction-check` runs a single decision of the slice alone on Magic's netlist and on the
merged one, at tt and ss_hot. Comparator 4 sits at trim code 4 on the converter's ladder taps
(ref_ladder with the converter's references), each input comes through 300 ohm with 200 fF, and
the latch clocks come from the clock_buffer cell. The input is held from the operating point with
the master tracking, and one rising edge of lclk decides it, read as the sign of master_p -
master_n 2.25 ns after that edge. The slave is set by .nodeset to hold a low or a high previous
decision, and each trip is searched after both, by bisection to 0.01 mV at a 5 ps largest step
and again at 2.5 ps. The static trip is the DC input at which pre_p equals pre_n. It prints
reduction_trip_difference_mv, the worse corner's difference between the two netlists, which must
stay within 0.1 mV. On the slice in use (`make reduction-check`, commit 449d7e9):

| Figure | tt | ss_hot |
|---|---|---|
| static trip | 3.729 mV | 3.716 mV |
| after a low decision, Magic's / merged | 5.623 / 5.623 mV | 5.524 / 5.532 mV |
| after a high decision, Magic's / merged | 5.381 / 5.381 mV | 5.329 / 5.337 mV |
| reduction_trip_difference_mv (at most 0.1) | 0.000 mV | 0.008 mV |

Every trip is the same at 2.5 ps. The single decision trips 1.65 (after a high decision) to
1.89 mV (after a low one) above the static trip at tt, and the slave's held decision moves it by
0.24 mV, the hysteresis that the repaired drawing cancels.

A reducer that merges fingers only within one schematic device (commit 7d08346, written as m
copies of one finger with mult for the mismatch area, because the kit's corner term scales with
an instance's w and every instance carries one body-resistor network) gave Magic's trips to the
0.008 mV bracket on the first drawing at tt and ss_hot, and so did the merged netlist in use.
It costs a converter clock about 15% more (ramp at tt, 3.52 against 4.11 s a clock side by side
on loaded cores). It went with the repaired drawing and is not in use either. The 0.34 mV that
the design review found between the merged netlist and Magic's came from the check's own set-up
(the slave's starting state, and a read on therm before the latch had resolved), not from the
netlists (design notes).

## Running it

The main job runs the whole converter, back end included, on a full-scale ramp at typical and
prints the codes it saw and the row table:

    make ramp

The tests are the unit tests of the measurements, searches, trim procedure, netlist reducer and
crossing report, then `signoff run` on every configuration in `signoff/`:

    make check

`signoff` is a tool this project needs; it is installed on the machine, not in this
repository. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failure on the list in `signoff/pending`, which CI prints.

Longer runs stay outside CI and are recorded here and in `doc/`:

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench and the ramp at ten crossed corners | `doc/crossings.md` (generated) |
| `make step-convergence` | normal-mode and transparent trips against the time step, tt | Trip accuracy, above |
| `make tolerance-study` | normal-mode trips at looser tolerances and with one-clock windows, tt | Trip accuracy, above |
| `make memory-study` | trips of comparators 1, 4 and 7 after 0 to 3 conditioning samples in both orders, with the residue nodes read at each decision, tt and ss_cold; a guard clock after each decision; half the time step | doc/design-notes.md, Trip memory |
| `make slice-memory` | comparator 4 alone after small and full-scale samples, the schematic slice against its clamped and equalised study copies, with the preamp gain decks at every corner | doc/design-notes.md, Trip memory |
| `make layout`, `make extracted` | the slice's GDS, and its extracted netlist with fingers merged | `build/` only |
| `python3 layout/coupling.py build/extracted/comparator_slice.spice` | each differential pair's coupling to lclk, lclkb, nbias and vdd, twins side by side (exit status 1 when a pair differs) | The drawn slice, above |
| `make trim-taps-orders` | trim_taps with the levels of each pass going up (as in CI) and going down, on two cores, tt | The drawn slice, above, and doc/design-notes.md |
| `make reduction-check` | one-decision trips of the slice alone on Magic's and the reduced netlist, tt and ss_hot | The reduced netlist, above |
| `make flow` | the back end through the OpenROAD flow alone (the `flow` bench runs it in CI) | `build/flow/` |
| `make plots RUN=build/signoff/lestrel` | the datasheet's curves from a whole run | `doc/*.png` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `lestrel_core.spice`, the level above them |
| rtl/ | the back end and its d_cosim wrapper |
| flow/ | the back end through the stock OpenROAD flow on sky130hd (script, configuration, constraints) |
| tb/ | the encoder bench, the back end's self-checking bench with its own reference model, and the reset test (Icarus) |
| benches/ | ngspice decks, their post-processing and the command benches |
| model/ | measurements, the trip-point search and the trim procedure |
| layout/ | the slice's klayout.db drawing script, its picture script, the extracted-netlist reducer and the pair coupling table |
| tests/ | unit tests, their input files (cases/) and the planted faults (faults/) |
| signoff/ | the sign-off configurations (converter and drawn slice), the locked rows and the pending list |
| studies/, crossings/ | configurations outside CI: block benches and studies, and the crossed corners |
| doc/ | the design review and the design notes |
