# Lestrel datasheet

Lestrel is a 3-bit, 200 MS/s flash ADC for SKY130 that reads out one compute-in-memory column.
It takes an 800 mV differential full scale at a 0.45 V common mode, samples it on a differential
track-and-hold, and decides it in seven comparators whose references can each be trimmed in
7.5 mV steps. A small synthesizable back end turns the thermometer code into binary. A test mode
holds the track-and-hold transparent and shifts the raw thermometer code out, so a tester can
find every comparator's trip point and write its trim through the same pins.

## Block diagram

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

## Pins

| Pin | Direction | Level |
|---|---|---|
| vinp, vinn | analog in | 0.45 V common mode, 800 mV p-p differential full scale, from a source of up to 500 ohm a side |
| vrefp, vrefn | analog in | ladder ends at 0.40 V +- 0.2 gain_ref (0.6104 and 0.1896 V), from a source of 10 ohm or less |
| ibias | analog in | 100 uA into the pin, which sits near 0.7 V |
| clkp, clkn | in | 200 MHz, complementary, 0 to vdd, 100 ps edges; the sample is taken on the falling edge of clkp |
| rst_n | in, CMOS | active low, asynchronous assertion, released on the clock |
| test_mode | in, CMOS | high selects test mode |
| trim_load, scan_in | in, CMOS | serial trim load |
| code[2:0] | out, CMOS | output code, straight binary |
| scan_out, frame | out, CMOS | test-mode thermometer frames and trim read-back |
| vdd, vss | supply | 1.71 to 1.89 V |

gain_ref (1.052) is the gain from the input to the buffer output in normal operation at typical.
The ladder ends must track it, so an integrator who changes the input network should measure
that gain again and move vrefp and vrefn with it.

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.71 V | 1.80 V | 1.89 V |
| Junction temperature | -20 C | 27 C | 85 C |
| Sample rate | | 200 MS/s | |
| Input common mode | | 0.45 V | |
| Bias current into ibias | | 100 uA | |

## Electrical characteristics

The figures come from ngspice through the project's benches on the kit's models. The corners are
tt (1.80 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C) and ff_cold (1.89 V, -20 C),
each with its resistor and capacitor corner. The comparator slice is the extracted one in every
converter bench; the track-and-hold, buffer, ladder and clock buffer are schematics with
estimated wiring. Mismatch figures take 8 fixed-seed samples at tt. Every figure is from the
whole sign-off run of commit eaa0fc1, except the ramp's (commit 5d9a846, at the released time
step), the power split (a study bench at tt), and therm's arrival at the back end with the back
end's slack (the CI runs of commits b5129ee and f00c108, the same figures); the project's README names each bench.

| Parameter | Min | Typ (tt) | Max | Run |
|---|---|---|---|---|
| Resolution | | 3 bits | | |
| Full scale, differential | | 800 mV p-p | | set by vrefp - vrefn and gain_ref |
| Missing codes on a 200 MS/s ramp | | none | | ramp, every corner (extracted slice, 100 ps step, trtol = 1) |
| Wrong codes 25 mV or more from a threshold | | 0 | 0 | ramp, every corner |
| DNL after trim, worst of 8 mismatch samples | | | 0.054 LSB | trim, tt (extracted slice; trips to 0.25 mV at 50 ps, trtol = 1) |
| DNL before trim, worst of 8 samples | | | 0.239 LSB | trim, tt (extracted slice; scan trips to 2.5 mV at 200 ps) |
| Trim step, largest | | | 7.75 mV | trim_taps, tt (extracted slice, mismatch-free; trips to 0.1 mV at 50 ps, trtol = 1) |
| Trim range, offset corrected to within half a step, each side | 28.80 mV | | | trim_taps, tt |
| Tracking bandwidth from a 500 ohm source | 895 MHz (ff_cold) | 914 MHz | 1022 MHz (ss_cold) | track_ac (schematic front end, extracted slices as load) |
| Settling error 1.25 ns into hold | 0.60 mV (ff_cold) | 0.92 mV | 1.34 mV (ss_cold) | settling (schematic front end, extracted slices as load, 25 ps step) |
| Hold noise, rms | 0.27 mV (ss_cold) | 0.30 mV | 0.32 mV (ss_hot) | noise (.noise estimate, schematic front end, extracted slices as load) |
| Gain to the buffer output over gain_ref (G x H / gain_ref) | 0.981 (ss_hot) | 0.998 | 1.040 (ff_cold) | fe_op (schematic front end, extracted slices as load, 10 ps step) |
| Smallest overdrive decided right after full scale | | 1.0 mV | 2.0 mV (ss_cold) | decision (extracted slice; quiet trips to 0.25 mV at 50 ps, trtol = 1) |
| SNDR at 97 MHz, 64-sample coherent sine, transistors | | 19.59 dB | | sine64, tt (extracted slice, 50 ps step, trtol = 1) |
| SNDR near Nyquist, model, 1,024 samples | 18.71 dB (ff_cold) | 19.31 dB | 19.59 dB (ss_hot) | model (Python model, parameters from block simulations) |
| Power, analog, 97 MHz sine | | 14.1 mW | | sine64, tt (extracted slice) |

## Curves

![ramp transfer](ramp_transfer.png)

The transfer on a full-scale ramp at 200 MS/s and tt, one sample every 5 mV (ramp, extracted
slice).

![DNL before and after trim](dnl_trim.png)

DNL of each inner code in every mismatch sample, before trim (scanned through the test mode)
and after it (trim, tt, 8 samples, extracted slice). The red lines are the limits, 0.35 and
0.2 LSB.

![SNDR against frequency](sndr_frequency.png)

The model's SNDR on a 1,024-sample coherent record against the input frequency at every corner,
with the trim codes held from typical, and the transistor converter's SNDR on the 64-sample sine
at 96.9 MHz and tt (model, sine64). The plots are made by `make plots` (doc/plots.py) from the
whole run of commit eaa0fc1, in which the ramp ran with xtrtol = 7 and bypass; its tt ramp has
no wrong code.

## Timing

| Parameter | Value |
|---|---|
| Sampling instant | falling edge of clkp |
| Latency | code[2:0] changes 3 clocks after its sampling instant, about 0.5 ns after a falling edge of clkp |
| therm to the back end | therm crosses mid-rail 1.08 ns (ff_cold) at the earliest and 2.23 ns (ss_hot) at the latest after the rising edge of clk_digital that starts the decision (therm_arrival, extracted slice, 50 ps step, CI run of commit b5129ee; the latest 3 mV past a trip right after an opposite full-scale sample); the back end's first flop takes it on the falling edge, and its SDC counts therm's input delays from the clk pin, 0.9 to 2.3 ns |
| Reset | rst_n low clears the code and sets every trim code to 4 (100b); the back end leaves reset on the second rising edge after rst_n rises |
| Test-mode entry | transparent rises on the first rising edge with test_mode high; the first frame starts on the third edge after that |
| Test-mode frame | 8 clocks; frame is high with the first bit; scan_out carries therm[6] down to therm[0], one bit a clock, then an idle clock |
| Trim load | 21 clocks with trim_load high, scan_in sampled on rising edges; comparator 1's code first, MSB first |
| Trim read-back | while trim_load is high, scan_out shows the bit leaving the chain, in the same order |

## Power

| Block | Power at tt |
|---|---|
| Comparator slices (7) | 6.77 mW (0.97 mW each) |
| Input buffer | 5.29 mW |
| Clock buffer | 1.71 mW |
| Reference ladder (from vrefp and vrefn) | 0.17 mW |
| Track-and-hold driver | 0.10 mW |
| Bias input | 0.07 mW |
| Analog total | 14.12 mW |
| Back end, estimate from the OpenROAD flow | 1.25 mW |

The analog figures are averages over 32 clocks with the 64-sample sine's input, each block on
its own supply branch (power_split, tt, extracted slices, schematic front end; a study bench
outside CI). Their sum agrees with sine64's 14.1 mW. The back end's figure is OpenSTA's estimate
on the routed netlist at typical with default switching activities (flow). The power row reads
the transistor figure; with the back end's estimate added the converter draws about 15.4 mW at
typical, under the 18 mW limit.

## Layout

![comparator slice](comparator_slice.png)

The comparator slice is drawn and extracted: 48.00 x 149.57 um (7,180 um2), DRC and LVS clean in
the kit's rules. The four preamp input devices sit in common-centroid quads with end dummies, the
tails are interdigitated, the latches are mirrored about the slice's axis and the trim sub-ladder
is one row. The couplings of its differential pairs to the clocks, nbias and vdd are not matched
between the two sides (the project's README, The drawn slice). The other analog blocks and the
back end are not drawn yet, so the converter has no total area.

## Finding and writing the trim

The trim is found once at typical and held at every corner. For each comparator a tester does
the following.

1. Assert rst_n, release it, and raise test_mode. The track-and-hold goes transparent, so a
   level held at the input reaches every comparator directly.
2. Hold a level for an 8-clock window aligned with the frames. The frame that starts six clocks
   after the window starts carries the decisions on that level: frame marks the first bit, and
   bit k of the frame (k = 0 first) is comparator 7 - k's decision.
3. Bisect each comparator's trip over the frames. Our procedure searches +-20 mV around the
   expected trip to 2.5 mV in four frames a comparator, with the seven searches interleaved.
4. Choose each comparator's code so that its threshold lands nearest its ideal place. The trim
   moves a threshold by 7.5 mV a code, up with a higher code, and code 4 is the default.
5. Drop test_mode, raise trim_load for 21 clocks and shift the codes in on scan_in, comparator 1
   first and MSB first. While trim_load is high, scan_out returns the chain for read-back.

The trip seen through the transparent path is scaled by the ratio of the normal to the
transparent gain, about 1.05 at typical; our procedure measures both gains and allows for it.

## Not met or not measured

Every row of the specification is met in the run named above, except for the time the whole
verification takes on a two-core machine, which is a project figure and not the product's.
The following are not met or not measured.

- Only the comparator slice is drawn. The track-and-hold, buffer, ladder, clock buffer and back
  end are simulated as schematics with estimated wiring, so the converter's area, and anything
  that the wiring of those blocks would move, is not known.
- Mismatch is simulated at tt only. The trim is found at tt and held at the other corners, where
  the DNL after trim is not simulated.
- Three design budgets without a row are missed: the extracted preamp bandwidth (371 MHz at tt
  and 276 MHz at ss_hot against 500 MHz, slice_gain, the drawing in use), the buffer's output common mode (81.5 mV below the
  ladder at ss_cold and 96 mV above it at the ff crossing with 1.71 V, 85 C and high resistors,
  against 80 mV), and the preamp gain with 80 mV of common-mode difference at ff_cold (2.89
  against 3). The rows that these budgets serve are met.
- A comparator's output crosses mid-rail up to 2.23 ns (ss_hot) after the rising edge of
  clk_digital, 3 mV past its trip right after an opposite full-scale sample (therm_arrival), so
  it settles about 0.27 ns before the falling edge at the back end's clk pin that captures it,
  where the timing plan counted on half a period. The routed back end meets setup on these paths
  with therm so constrained (+0.080 ns at the slow Liberty corner, the clock tree's latency
  included, flow in the same run), and decisions closer to a trip are resolved by the second flop stage.
- The clock jitter in the model is an estimate from the switch gate's noise at rest, and the
  hold noise is a .noise estimate; neither is a transient noise simulation.
