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
estimated wiring. Mismatch figures take 8 fixed-seed samples at tt. @@RUNS@@

@@CHARACTERISTICS@@

## Timing

| Parameter | Value |
|---|---|
| Sampling instant | falling edge of clkp |
| Latency | code[2:0] changes 3 clocks after its sampling instant, about 0.5 ns after a falling edge of clkp |
| Reset | rst_n low clears the code and sets every trim code to 4 (100b); the back end leaves reset on the second rising edge after rst_n rises |
| Test-mode entry | transparent rises on the first rising edge with test_mode high; the first frame starts on the third edge after that |
| Test-mode frame | 8 clocks; frame is high with the first bit; scan_out carries therm[6] down to therm[0], one bit a clock, then an idle clock |
| Trim load | 21 clocks with trim_load high, scan_in sampled on rising edges; comparator 1's code first, MSB first |
| Trim read-back | while trim_load is high, scan_out shows the bit leaving the chain, in the same order |

## Power

| Block | Power at tt |
|---|---|
| Comparator slices (7) | @@P_SLICES@@ |
| Input buffer | @@P_BUFFER@@ |
| Clock buffer | @@P_CLOCK@@ |
| Reference ladder (from vrefp and vrefn) | @@P_LADDER@@ |
| Track-and-hold driver | @@P_TRACK@@ |
| Bias input | @@P_BIAS@@ |
| Analog total | @@P_TOTAL@@ |
| Back end, estimate from the OpenROAD flow | @@P_BACKEND@@ |

@@POWER_NOTE@@

## Layout

![comparator slice](comparator_slice.png)

The comparator slice is drawn and extracted: 48.00 x 149.57 um (7,180 um2), DRC and LVS clean in
the kit's rules. The preamp inputs sit in common-centroid quads with end dummies, the latches are
mirrored about the slice's axis and the trim sub-ladder is one row with dummies at its ends. The
other analog blocks and the back end are not drawn yet, so the converter has no total area.

## Finding and writing the trim

The trim is found once at typical and held at every corner. For each comparator a tester does
the following.

1. Assert rst_n, release it, and raise test_mode. The track-and-hold goes transparent, so a
   level held at the input reaches every comparator directly.
2. Hold a level for one 8-clock frame and read the frame: frame marks the first bit, and bit k
   of the frame (k = 0 first) is comparator 7 - k's decision on that level.
3. Bisect each comparator's trip over the frames. Our procedure searches +-20 mV around the
   expected trip to 2.5 mV in four frames a comparator, with the seven searches interleaved.
4. Choose each comparator's code so that its threshold lands nearest its ideal place. The trim
   moves a threshold by 7.5 mV a code, up with a higher code, and code 4 is the default.
5. Drop test_mode, raise trim_load for 21 clocks and shift the codes in on scan_in, comparator 1
   first and MSB first. While trim_load is high, scan_out returns the chain for read-back.

The trip seen through the transparent path is scaled by the ratio of the normal to the
transparent gain, about 1.05 at typical; our procedure measures both gains and allows for it.

## Not met or not measured

@@NOT_MET@@
