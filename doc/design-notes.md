# Design notes

Each entry is a failure we met while building Lestrel, with its cause and the fix now in the
cells, logic or benches. Figures name the run that showed them.

## Front end

### Plain diode mirror for the buffer tails

The buffer tails were first mirrored from a PMOS diode fed by four NMOS units. The tail current
came out 20 to 59% below the width ratio (0.59 mA instead of 1.43 mA at ss_cold), and the output
common mode ran from 0.19 to 0.39 V. At L = 0.15 um the current depends strongly on Vds, and the
diode sits at |Vgs| (0.75 to 1.0 V) while each tail has only 0.3 to 0.6 V. The tails now copy a
reference branch that replicates one tail and its half of the pair, with the replica inputs on
the hold nodes, so the reference drain follows the pair's source common mode. The output common
mode is 0.397 to 0.426 V over the four corners (block bench with a stand-in load, schematic).

### Replica reading high

The replica input runs at a lower Vsd than the pair and reads 40 to 100 mV above the real source
node, so a 14:1 ratio gave 1.6 mA a tail at tt. The ratio is 12:1 by width (1.42 mA at tt). The
error is largest at ff_cold, opposite to the load resistors, so it partly cancels their spread.

### Bias following each sample's pedestal

With the replica straight on the tail gates, the tail current followed the hold-node common mode
within about 2 ns, and each sample's pedestal moved the output 2 mV during the hold. A 43 kohm
res_high_po between the reference and the tail gates (about 100 ns) brought the settling error
to 0.15 to 0.22 mV (block bench, schematic).

### Half-size dummies leave a common-mode pedestal

Half-size dummies left a -29 mV common-mode pedestal at tt, because behind the 500 ohm source
more than half of the switch charge goes to the hold side. Dummies of 0.65 of the switch leave
less than 5 mV at every corner.

### Operating point taken in hold

With clk_th low at t = 0 the hold nodes float in the operating point and settle near 0.05 V.
Behind the 100 ns bias filter the tail current then started 35% low and was still 7% low after
70 ns (tt). The bench clocks now start high, so every transient begins with the T/H tracking.

### Hold node larger than budgeted

The hold node is 252 to 278 fF at the T/H pole against 160 fF. The buffer input alone is about
155 fF because the source follows the gate by only 0.56, the output conductance of the pair and
tails at L = 0.15 um taking the rest. A tail at L = 0.25 um lowered the input at low frequency
but raised it at 1.2 GHz through its larger drain. This is open. The tracking row still holds
because the buffer response peaks.

## Back end

### $isunknown of a concatenation in Icarus

`if ($isunknown({a, b}))` is taken in Icarus 12 and 13 even when every bit is known, so the
encoder bench stopped with "unknown output" on clean data. The bench tests `^observed === 1'bx`
instead, and stops with an error when therm is forced to x or to z.

### Two Icarus versions

`/usr/bin/iverilog` is version 12, and ngspice's libvvp refuses a .vvp from another major
version ("VVP input file 12.0 can not be run with run time version 13.0"). The Makefile names
`/usr/local/bin/iverilog` and `/usr/local/bin/vvp`.

### A frame cut by the end of test mode

Leaving test mode clears the frame on the same edge, so a schedule that dropped test_mode 6 ns
after a frame began read a cut frame. A tester must drop test_mode in the idle slot or later.

## Benches

### Comparisons and measures in ngspice control blocks

`>` redirects output in a control block (`let high = v(frame) > 0.5` wrote a file named 0.5),
so comparisons use `gt`. A `meas` inside .control prints its own `name = value` line, which the
sign-off reads as a figure, so only intended names are measured.

### d_cosim doubles the run time

A 28-clock converter run took 85 s of CPU with the back end in d_cosim and 45 s without it, with
about the same number of time points (tt, schematic). Verilator in place of Icarus gave the same
time. The back end only holds the trim during a normal-mode trip search, so those searches hold
the trim pins from the bench and read therm directly. The back end stays in every run where it
acts: the ramp, the test-mode scans and the sine.

### Trip outside the first bracket

The first decision run at tt found comparators 1 and 7 more than 8 mV inside their nominal
trips, so every pass answered the same way and the search would have returned the bracket edge.
The search raised the edge error, doubled the bracket and ran again, as it should. It cost nine
more passes, so the decision bench now searches to 0.25 mV.

### Trimmed trips far from their scan seeds

The first whole run found every trimmed trip of comparators 1 and 7 8.1 to 8.4 mV from its seed
(trim bench, tt, 8 mismatch samples, schematic), so the +-4 mV bracket of the plan hit its edge
twice and each sample paid 18 normal-mode passes instead of 5. The outer trips move inward in
normal mode because the held sample is about 2.5% larger than the transparent input (the T/H's
held gain, 1.024 at tt in fe_op). The bracket is now +-12 mV, seven passes to 0.25 mV, and the
edge rule still catches a trip outside it. The decision bench searches +-16 mV for the same
reason.

### Ladder dummies sized for the wrong sub-ladder

The dummy sub-ladders at the ladder's ends were first sized for a sub-ladder of w = 0.35 um
resistors (about 19.5 kohm), but the slice's sub-ladder moved to wider resistors for the tree
time constant. With a 7.2 kohm sub-ladder the ladder bench showed the end segments 1.9% off an
eighth of the span. The dummies now follow the slice's w = 2 um sub-ladder (3.76 kohm at tt):
w = 2 um, l = 10.33 um, half a sub-ladder, and every segment is within 0.003% of an eighth of
the span (ladder bench, tt, schematic).
