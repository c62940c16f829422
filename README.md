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
ends (0.40 V +- 0.2 G, G being the gain to the buffer output) and a 100 uA bias come from the
bench.

## Results

RESULTS_TABLE

## Running it

The main job runs the whole converter, back end included, on a full-scale ramp at typical and
prints the codes it saw and the row table:

    make ramp

The tests are the unit tests of the model, measurements and trim procedure, then `signoff run`
on every configuration in `signoff/`:

    make check

`signoff` is a tool this project needs; it is installed on the machine, not in this
repository. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failure on the list in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `lestrel_core.spice`, the level above them |
| rtl/ | the back end and its d_cosim wrapper |
| tb/ | the encoder bench (Icarus) |
| benches/ | ngspice decks, their post-processing and the command benches |
| model/ | measurements, the trip-point search and the trim procedure |
| tests/ | unit tests, their input files (cases/) and the planted faults (faults/) |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | the design review and the design notes |
