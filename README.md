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

Every figure below comes from ngspice on the schematic (no block is drawn yet), through the
bench named, in one whole `signoff run` of this configuration. The mismatch rows take 8
fixed-seed samples at tt. "Every corner" means tt, ss_cold (1.71 V, -20 C), ss_hot (1.71 V,
85 C) and ff_cold (1.89 V, -20 C), with the resistors and capacitors at their matching corner.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| function_typical: ramp code errors | 0 | 0 | ramp, tt |
| function_corners: ramp code errors | 0 | 0 at every corner | ramp |
| all_codes | 8 | 8 at every corner | ramp |
| dnl_trimmed | 0.2 LSB | 0.042 LSB worst of 8 samples | trim, tt |
| dnl_untrimmed (stretch) | 0.35 LSB | 0.211 LSB worst of 8 samples | trim, tt |
| trim_step | 8.0 mV | 7.50 mV | trim_taps, tt |
| trim_range | 28 mV | 28.7 mV | trim_taps, tt |
| track_bandwidth | 600 MHz | 1037 MHz (ff_cold) to 1354 MHz | track_ac |
| buffer_settling | 12.5 mV | 0.05 (tt) to 0.17 mV (ss_hot) | settling |
| slice_decision | 0 wrong | 0 at every corner at 3 mV | decision |
| power | 18 mW | 13.9 mW | sine64, tt |
| hold_noise (stretch, .noise estimate) | 0.5 mV | 0.33 to 0.40 mV (ss_hot) | noise |
| bubble_tolerance | 1 LSB | 1 LSB | encoder (Icarus) |
| sndr_model, model_agreement | 17.5 dB, 1 dB | not built (the model is pending) | |
| logic_bench, logic_reset, flow_* | | not built (pending) | |

The project adds rows of its own for the design review's cases. They hold at every corner
unless a corner is named.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| ramp_inner_codes: wrong codes 25 mV from every threshold | 0 | 0 at every corner | ramp |
| ramp_judged_samples: fewest judged samples in a code | 5 | 10 | ramp |
| tail_margin: buffer tail Vsd - Vdsat at +-300 mV | 50 mV | 117 mV | fe_op, ss_cold |
| buffer_pole | 0.8 GHz | 1.39 GHz (ss_hot) to 2.17 GHz | buffer_ac |
| preamp_gain_c1, _c4, _c7 | 3 | 3.38 (ff_cold) to 5.93 | fe_op |
| near_trip_scan: undefined scan bits | 0 | 0 | near_trip, tt |
| trim_load: codes read back wrong | 0 | 0 in every sample | trim, tt |

Other figures of the same run: the sine at 97 MHz gives an SNDR of 19.13 dB on 64 samples
(sine64, tt), where an ideal quantizer sampling the source at the clock edges gives 19.61 dB.
The buffer gain G is 0.981 at tt and 0.936 to 1.052 over the corners, and its output common mode
is 397 to 426 mV (fe_op).

### Simulation cost

The search benches print the clocks they simulate and the CPU seconds of their ngspice runs.
A converter clock costs 1.8 to 3 s of CPU, the higher figure with the back end in d_cosim.

| Bench | Clocks | CPU | Notes |
|---|---|---|---|
| ramp | 176 a corner | about 9 min a corner (tt, timed while designing) | back end in d_cosim |
| trim | 566 a sample | 1,450 to 1,620 s a sample | 6 scan passes, a serial load, 7 normal-mode passes |
| trim_taps | 1,218 | 4,053 s | the default code first, then 7 codes in parallel processes |
| decision | 147 to 368 a corner | 374 to 1,066 s a corner | more where the trips lie outside the first bracket |
| near_trip | 170 | 508 s | 5 search passes to 1 uV, then 7 frames |
| sine64 | 76 | about 3 min (tt, timed while designing) | back end in d_cosim |

A whole `signoff run` took 63 minutes on 8 cores (383 CPU minutes), against the 30 minutes
that CI aims at. The trim bench sets the pace: its eight samples take 25 to 27 minutes each.

## Trip accuracy and the time step

Every normal-mode trip is a bisection in one continuous transient, so its accuracy is the
search's resolution plus whatever the time step adds. `make step-convergence` searched the trips
of comparators 1, 4 and 7 at code 4 to 0.05 mV at several largest steps and tolerances, with the
levels of a pass in both orders (tt, mismatch-free). It ran on the first front end with the
schematic slice, before the front-end repairs and the drawn slice. Each step is compared with
5 ps in the same order.

| Largest step, trtol | Worst move against 5 ps | Order difference (comparator 4) | CPU s, one search |
|---|---|---|---|
| 5 ps, 7 (reference) | 0 | 1.69 mV | 724 |
| 10 ps, 7 | 0.00 mV | 1.69 mV | 452 to 465 |
| 20 ps, 7 | 0.09 mV | 1.78 mV | 262 to 265 |
| 20 ps, 1 | 0.00 mV | 1.69 mV | 317 to 320 |
| 50 ps, 7 | 4.50 mV | 2.95 mV | 129 to 136 |
| 50 ps, 1 | 0.00 mV | 1.69 mV | 196 to 197 |

Every converter run now uses a 50 ps largest step with trtol = 1, whose trips agree with the
5 ps reference to the study's 0.05 mV. A trip figure below therefore carries its search's
resolution (half of it either way) and no step error that the study could see: 1 mV for the
test-mode scan, 0.25 mV for the trimmed trips and the decision bench, 0.1 mV for trim_taps. The
order of the levels moved comparator 4's trip by 1.7 mV on the first front end, a memory of the
level before that the repaired bias removes (the decision bench's quiet and after-full-scale
trips differ by 0.1 to 1.1 mV at tt on the final front end). The study was not run again on the
final front end.

## The drawn slice

![comparator slice](doc/comparator_slice.png)

The comparator slice is drawn by `layout/comparator_slice.py` with klayout.db: 48.00 x 149.57 um
(7,180 um2), the four preamp input devices in common-centroid quads with end dummies, the tails
interdigitated, the latches mirrored about the slice's axis and the sub-ladder in one row.
`signoff/comparator_slice.toml` checks it alone: DRC clean in the kit's KLayout deck and Magic's
rules, LVS match, 842 fF of extracted wiring, and the preamp gain of the extracted slice at
every corner. Every converter bench simulates the extracted slice, with the fingers that Magic
extracts one by one merged back into multi-finger devices (125 transistors into 72), which
cuts the cost of a converter clock by 40%.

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

Two longer runs stay outside CI and are recorded here and in `doc/`:

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench and the ramp at ten crossed corners | `doc/crossings.md` (generated) |
| `make step-convergence` | normal-mode and transparent trips against the time step, tt | Trip accuracy, above |
| `make layout`, `make extracted` | the slice's GDS, and its extracted netlist with fingers merged | `build/` only |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `lestrel_core.spice`, the level above them |
| rtl/ | the back end and its d_cosim wrapper |
| tb/ | the encoder bench (Icarus) |
| benches/ | ngspice decks, their post-processing and the command benches |
| model/ | measurements, the trip-point search and the trim procedure |
| layout/ | the slice's klayout.db drawing script, its picture script and the extracted-netlist reducer |
| tests/ | unit tests, their input files (cases/) and the planted faults (faults/) |
| signoff/ | the sign-off configurations (converter and drawn slice), the locked rows and the pending list |
| studies/, crossings/ | configurations outside CI: block benches and studies, and the crossed corners |
| doc/ | the design review and the design notes |
