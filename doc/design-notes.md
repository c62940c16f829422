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

### Buffer gain moving with temperature and the resistor corner

With the tails copying the bench current, the buffer gain G was 0.867 at sf, 85 C, 1.71 V, low
resistors and 1.111 at fs, -20 C, 1.71 V, high resistors (buffer alone, DC, schematic). At a
0.40 V output common mode the pair's loop gain gm(Rdeg/2) is only about 2.5, so G follows gm
times the resistor corner, and gm/Id falls by a quarter from -20 to 85 C. Process moved G
little, because the tails' output conductance at L = 0.15 acts as more degeneration and tracks
the pair's own output conductance. A constant-gm bias fixed temperature and resistors but put
the output common mode between 306 and 498 mV. The reference current now comes from a Widlar
sink (a 16:1 NMOS over 1 kohm on the bench diode) less a fixed 50 uA, so it rises with
temperature and falls with the resistor corner. With L = 0.16 tails, whose output conductance
balances the pair's over process, G x H over gain_ref stays within 0.966 (sf hot) to 1.040
(ff_cold) at every locked and crossed corner (fe_op, schematic). The price is the output common
mode, which now follows temperature, from 319 mV at ss_cold to 448 mV at sf hot and 496 mV at
ff hot with high resistors. The ss_cold figure is 81 mV below the ladder, 1 mV outside the
budget, and the preamp gain there is 4.8.

### Replica bias following the signal

The replica pair that set the reference's drain sat on the hold nodes. A source-coupled pair
follows its lower input, so under alternating full-scale samples the replica node fell, the
reference ran at a larger Vsd and, after the 100 ns filter, the tails ran 12.8% low. The same
+300 mV held level then read 17 mV (input-referred) lower after 300 ns of alternating
+-400 mV samples than after quiet samples (memory bench, tt, schematic). The tails' own Vsd
moves with each held level but only within its own hold. The replica gates now sit on a
quarter of the supply, which is the hold-node common mode at 1.8 V. The replica level moves
22 mV at the supply ends, which moves the tail current by about 4%.

What was left (0.54 mV at ss_cold) came from the tail gates. Each common-mode step of the
source nodes puts charge on pbias through the tails' Cgd, and the 100 ns filter holds it for
many samples. A 5 pF MIM from pbias to vdd, with the filter cut to 10 kohm to keep about
100 ns, brought the difference to 0.03 to 0.25 mV over the corners (memory bench,
schematic).

### Held gain with half-size dummies

Half-size dummies raised the T/H's held gain H from 1.024 to 1.039 at tt, and the common-mode
pedestal is -31 mV at tt (-24 to -37 mV over the corners, fe_op). The differential pedestal is
the held gain's 11 to 13 mV at +-300 mV and under 0.01 mV at 0 V. gain_ref is set to G x H at
tt (1.052), so the ladder ends follow the normal-mode gain.

## Comparator slice and clock buffer

### Preamp gain stuck near 2

The first preamp (pairs at W = 28, L = 0.15, bleeds beside 6 kohm loads) gave a gain of 2.1 at
tt instead of about 5 (slice_unit, schematic). The plan's estimate leaves out the pair's own
output resistance. A pfet_01v8 at L = 0.15 and 80 uA has only 8 kohm at tt and 5 kohm at ff_cold,
and each preamp output carries two of those drains, so the gain cannot pass gm ro / 2, about 4 at
tt and 2.6 at ff_cold, even with ideal loads. The pairs are now L = 0.18 (W = 36), which nearly
triples ro for about 0.1 V more Vsg, and a small cross-coupled PMOS pair on a 20 uA tail cancels
about a quarter of the remaining output conductance. Pair A's tail keeps 0.13 V at ss_cold.

### Strong gain boost spreads the gain over corners

A larger cross-coupled pair (loop gain 0.65 at tt) gave 4.6 at tt but 9 at ss_hot with the
bandwidth down to 200 MHz, because the conductance it cancels is mostly the pair's ro, which
moves by a factor of 2.7 between ss_hot and ff_cold. The boost is now a loop gain of 0.23 to 0.33
and the gain comes from the longer pair.

### Bleeds sized by W/L against the L = 1 unit

The first bleeds (W = 6, L = 1.7) carried 9 uA instead of 87 uA and the preamp output sat at
0.76 V, because at the nbias gate voltage a short nfet does not scale with W/L against the
W = 10, L = 1 unit. The bleeds are sized from the measured current (W = 36, L = 0.35, 111 to
131 uA over the corners).

### Bleed capacitance limits the bandwidth

At Vds = 0.35 V the bleeds carry about 23 fF of channel charge each, a third of the preamp
output's 64 fF at ss_hot. Strong-inversion bleeds cut it to about 9 fF, but every transient point
then needed about 30 Newton iterations (a 50 s bench took 12 min), so we kept nbias-driven
bleeds. The preamp bandwidth is 460 to 480 MHz at ss_cold and ss_hot against the 500 MHz budget.
This is open.

### DC sweeps stuck in gmin stepping

With the PMOS tails at L = 0.5, every DC sweep point fell back to gmin stepping. L = 0.5 is a
model bin edge for pfet_01v8, so the tails and the PMOS diode use L = 0.45. Some points with
seven slices still came out of gmin stepping with a latched preamp that broke KCL at the input,
so the block bench sets `.option rshunt=1e9` and prints the residual of every trip it finds.

### Trim tree too slow

With the sub-ladder in w = 0.35 um resistors (19.5 kohm) the tree time constant at the top tap
was 380 ps at tt. At w = 2 um (3.76 kohm) it is 130 ps at tt and 163 ps at ss_cold (trim_tree,
schematic). Wider switches made it worse through their junctions, so the NMOS halves stay at
W = 4.

### Block bench faults

The decision check first used `!=`, which the ngspice control language does not know, and
silently counted nothing (it now uses `ne`). The first bench read each decision one clock late.
refp moved 0.33 to 0.40 mV at every decision, the same for both polarities, which is the latch
clock's own kick and no memory, so memory is taken as half the difference between the two
polarities (below 0.03 mV).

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

### Read-back compared before scan_out moved

The first run of logic_tb failed two read-back checks: scan_out read 0 where comparator 1's
MSB of 1 was held. The bench raised trim_load and compared scan_out in the same time step,
before the continuous assignment behind scan_out had followed. The bench now waits 10 ps after
raising trim_load, and every other comparison sits 2 ns after a clock edge.

### A wrong code latency is invisible to the converter benches

With code registered on the falling edge, we looked for the latency in the ramp at tt (commit
f54ccb5) and could not pin it to one clock. The ramp climbs 5 mV a clock, and the untrimmed
thresholds sit a few millivolts from their ideal values, so reading code at 2.5, 3.5 or 4.5
clocks gives 15, 8 and 5 codes away from the ideal quantizer, all of them within 10 mV of a
threshold. The 25 mV margin of the ramp's rows hides a shift of a few clocks, and the
SNDR of sine64 does not see a pure delay at all. The latency is therefore held by logic_tb,
which checks code 100 ps before and after the falling edge 3 clocks from the sampling instant.
On transistors we checked it once with the ramp deck's input replaced by steps between -350 and
+350 mV (tt, extracted slice, 100 ps step, not kept as a bench). The step sampled at 60 ns
reached therm at 64.3 ns and code at 75.5 ns, 0.5 ns after the falling edge of clkp 3 clocks
later, and the step back sampled at 105 ns reached code at 120.5 ns. Note that therm crossed
mid-rail 1.8 ns after the rising edge that decided it and only 0.84 ns before clk_digital fell
(1.4 ns and 1.2 ns on the step back), where the capture was planned a half period after the
slave settles. No row reads this margin, and it was not measured at the slow corners.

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

### Preamp gain below 3 with the real buffer and ladder

The first converter-level fe_op read the preamp gain at the trips of comparators 1, 4 and 7 as
2.10 to 2.15 at tt and 1.65 at ff_cold (first slice, schematic). This is the ro limit described
under the slice above, and it led to the L = 0.18 pairs.

### Buffer pole depends on what drives the buffer

With the buffer inputs at AC ground its output pole is 2.53 GHz at tt, with the T/H tracking from
500 ohm 2.04 GHz, and with the T/H holding 2.72 GHz, because the pair's Cgd returns output
current to the gate. buffer_ac runs all three and reports the lowest.

### Readings after the latch edge

Reading the buffer output 0.25 ns before clk_th rises, as the block bench did, falls after the
latch clock edge on the whole core, so the masters' kickback was in the reading. fe_op reads
0.1 ns before the latch clock edge, and settling takes the end of hold at that edge.

### Settling bias set by the operating point

The buffer's 100 ns bias filter holds the state of the operating point through a 42 ns run. In
the settling run whose operating point has 0.38 V of differential input, the tails start at 1.01
and 1.53 mA instead of 1.42 mA, and the gain from the source reads 3 to 9% low. It only scales the
settling error, which stays below 0.25 mV, but a bench that needs G under a full-scale signal
must run for about 0.5 us first.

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
held gain, 1.024 at tt in fe_op). The bracket was first widened to +-12 mV. The trim bench
now measures the buffer output against the input with the T/H transparent and sampling, in the
same run as the trimmed search, and maps each scanned trip through both fits, so the seeds
carry the held gain and the bracket is back to +-4 mV. The edge rule still catches a trip
outside it. The decision bench searches +-16 mV, because it has no scan to start from.

### Searches restarted at every pass

Each trip-search pass ran as its own deck from t = 0, so a trim sample paid about 14 parses of
the kit library, operating points, resets and flushes (566 clocks a sample, of which about 130
were overhead). The searches now run in one transient a sample through the ngspice shared
library. The bench's inputs are `external` sources whose values Python supplies, the run stops
where a decision must be read and resumes with the next levels scheduled, and each comparator's
next level waits only for its own last decision, so passes follow one another without a gap.

### The shared library ignores signoff's .spiceinit

The first continuous run stopped with "could not find a valid modelname" on the 1680 um buffer
tail, because the shared library does not read the `.spiceinit` that signoff names in
SPICE_USERINIT_DIR, so the kit's models were read without `ngbehavior=hsa`. The bench's wrapper
now gives those lines as commands before the deck is read, and fails if the folder has none.

### An external source adds its dc value

The first continuous runs put the input common mode at 0.9 V: the shared library adds the
value that Python returns for an `external` source to the source's dc value, and the input
sources were written `dc 0.45 external`. Every external source is now `dc 0`, and a unit test
runs a small RC through the library and checks that the source carries exactly the scheduled
value across stops.

### Normal-mode trips moved with the time step

With ngspice's default truncation-error tolerance (trtol = 7), a 50 ps largest step moved the
normal-mode trips of comparators 1 and 7 by 4.1 to 4.5 mV against a 5 ps step, where 10 and
20 ps agreed with 5 ps within 0.1 mV (step_convergence, tt, first front end, schematic slice).
The step limit alone was not the problem: with trtol = 1 a 50 ps limit agreed with 5 ps to the
study's 0.05 mV and took three quarters of the CPU time of a 20 ps limit, because ngspice then
takes short steps only around the edges. Every converter run now uses 50 ps with trtol = 1.

### The extracted slice doubled the cost of a clock

Magic extracts each finger of the slice as a transistor of its own, 125 against the
schematic's 88, and the extraction adds 653 capacitors. A converter clock took 2.3 times as
long as on the schematic slice (decision deck, 5 clocks, tt), which put the trim bench alone
past two hours of CPU on two cores. layout/reduce_extracted.py merged the fingers that share
every terminal, model and length back into one device with their widths, areas and nf summed,
which left 72 transistors and every capacitor, and the converter benches simulate the reduced
netlist (`extracted` in signoff/lestrel.toml, which signoff checks against the schematic). A
clock then cost 40% less than on Magic's netlist. The notes below replace that merge.

### Fingers merged across schematic devices

The first reducer merged every group of parallel fingers, so the seven tails of each side became
one device of 14 fingers and the slice had 72 transistors against the schematic's 88. The kit's
model is not the same for one large instance as for several small ones, and the design review
measured a one-decision trip 0.34 mV from Magic's netlist at tt, where the converter benches may
only use a netlist within 0.1 mV. The reducer now reads the schematic as well and hands each
group of fingers to the schematic's devices on those nets, nf fingers of the device's own finger
width each, named after the schematic instance. Each device is written as one finger with m and
mult equal to its finger count, because the kit gives every instance one body-resistor network
and scales its corner terms with the instance's w. The areas of a device's fingers are averaged,
which is exact because the junctions are linear in them. Layout dummies (every terminal on one
net) pass through, and a group whose finger count or widths do not add up stops the build. With
the check as it now stands (below), this netlist gives Magic's trips at tt and ss_hot to the
search's 0.008 mV bracket, and so do the first reducer's netlist and a per-device one written
with nf at tt (reduction_check, 5 ps step). We did not find the 0.34 mV with a check free of the
latch's history.

### The slave's state in one-decision transients

Each transient of the reduction check starts from an operating point in which the slave latch
holds a decision. Nothing set that state, so it followed the transients before it, and with them
the search's own path. That state moves the trip by 0.24 mV at tt (5.623 mV after a low
decision, 5.381 mV after a high one, Magic's netlist, 5 ps step), so two netlists whose searches
took different paths were compared after different histories. The first versions of the check
read the reduced netlists 0.02 to 0.14 mV from Magic's in this way (0.141 mV for the per-device
netlist written with nf at tt, 0.086 mV for the first reducer's). The check now sets the slave
with .nodeset, stops if therm at t = 0 does not show the state set, and searches every trip after
a low and after a high decision.

### Trips read on therm measured the latch's speed

The first version of the reduction check read therm 2.25 ns after the deciding edge. Within a
few hundredths of a millivolt of the trip the master takes up to 2 ns to regenerate, so therm
was still moving at the read in 8 of 40 decisions, and the search found the level at which the
latch resolved in time rather than the side it took. That version put the per-device nf netlist
0.383 mV from Magic's at tt, against 0.141 mV when read as below and with the slave's state
still free. The check now takes the sign of master_p - master_n at the same instant and counts
the decisions still within 0.1 V of balance there.

### trim_taps past its time limit

trim_taps searches 56 trips in one continuous run of about 620 clocks. In the whole run on six
loaded cores it passed the bench's 60-minute limit with seven of its eight codes searched, so
its two rows had no figure. The limit is now 150 minutes, which a CI machine can give it while
the other benches run beside it.

### Scan brackets widened in most samples

In the whole run at commit 6cc8da0, six of the eight trim samples widened a scan bracket
(trim, tt, 8 mismatch samples, extracted slice), each widening costing that comparator 6 more
frames (48 clocks), so a sample took 501 or 557 clocks instead of 413. The scan was seeded at the
normal-mode thresholds, but with the T/H transparent the outer trips lie further out: the eight
samples put comparator 7 at +305 to +330 mV and comparator 1 at -293 to -308 mV against seeds of
+303.75 and -296.25 mV, about 2.8% wider on average, because the transparent path's gain is below
the sampling path's (normal_to_test_gain 1.049 to 1.052). The scan's run now measures the buffer
output against the input with the T/H transparent (three levels, six clocks, before the first
scan window) and seeds each comparator where that line meets its tap, and searches +-20 mV to
2.5 mV in four frames, a third of a trim step. The trimmed run reuses that transparent fit.

### Settling and fe_op against the time step

Both block benches ran at a 10 ps largest step. At ff_cold a 25 ps step gave a settling error
of 0.602 mV against 0.606 mV, in 40% of the CPU, so settling now runs at 25 ps. fe_op did not
hold: at 25 ps its held gain fell from 1.041 to 1.027 and the pedestal at -300 mV from -12.5 to
-5.1 mV, while 5 ps gave gain_ratio 1.0391 against 1.0401 at 10 ps (fe_op, ff_cold, schematic
front end, extracted slices). The T/H's turn-off needs the short step, so fe_op stays at 10 ps.

### Transparent-mode searches decided on the next level

The first transparent cases of the step study (c1, c4 and c7 searched with the T/H held
transparent, two-clock windows back to back) found comparator 4 at -33.5 mV and comparator 7 at
the edge of its widest bracket at every step. With the T/H transparent the comparators see the
input at once, and the latch edge that decides a window comes 0.19 ns after the next window's
level starts to move, so each decision was taken on the way to another comparator's level.
Normal mode is not affected, because the T/H holds through that edge. The study now holds each
transparent level three clocks and reads the decision of the edge a clock before the window
ends (normal_search's read_clocks), and then finds c1, c4 and c7 at -304.57, +4.90 and
+314.41 mV at every step from 10 to 100 ps (scan_step_convergence, tt). The scan was never
affected, since each of its levels lasts a whole 8-clock frame. near_trip's staircase also ran
two-clock windows back to back in test mode, so each decision saw the input on its way to the
next step; its last pass had steps a microvolt apart, so its trip moved by less than that. It
now bisects with one level at a time, which stays in place until its decision is read.

### One-clock windows and looser tolerances

At 50 ps, trtol = 2 moved the trips of comparators 1 and 7 by up to 0.8 mV against trtol = 1,
and trtol = 3 by up to 1.8 mV, for 17% and 27% less CPU, so normal-mode searches stay at
trtol = 1. Holding each level one clock instead of two moved a trip by at most 0.47 mV, inside
the 0.89 mV by which the order of the levels alone moves comparator 4 (tolerance_study, tt,
mismatch-free, both orders, 0.05 mV searches). The trimmed search, whose figure is a width between trips
found in the same order, now holds each level one clock; the decision bench, whose overdrives are
set from its quiet trips, keeps two.

### The scan's transparent fit read before the T/H was transparent

The first scan seeded from the transparent gain read its three levels on clocks 3 to 8, and the
trimmed run that reused that fit put its seeds 10.9 to 11.9 mV from the trimmed trips (trim, tt,
2 samples), so every bracket widened twice. The back end raises transparent only once its reset
synchronizer has let go, about clock 5, so the -300 mV level had been sampled in normal mode.
The levels now take clocks 6, 7 and 8, one clock each, and the trimmed run measures both of
its own fits again: its seeds then lay within 0.9 and 1.6 mV of the trips, and the scan's within
6.3 and 11.3 mV of its trips, inside the +-20 mV bracket.

### trim_taps with one-clock windows

trim_taps with one-clock windows read a largest step of 8.4 mV and a smallest of 6.4 mV
(trim_taps, tt, extracted slice, trips to 0.2 mV), and missed trim_step. Within one code every
comparator's level follows its neighbour's, which moves with the code, so a step should carry
little of the window's memory, yet the steps spread by 2 mV. With two-clock windows and the same
+-0.8 mV brackets to 0.2 mV the steps still spread from 6.3 to 7.9 mV (trim_step met at 7.9 mV,
range 28.65 mV; 464 clocks), comparator 7 reading 7.6, 6.3 and 7.6 mV for three steps in a row,
far beyond the 0.2 mV that the resolution allows. Neither run printed whether a search had
widened; a widened search runs on after its neighbours have finished, so the level before each
of its windows is its own instead of its neighbour's, and the memory of that level moves its trip
(0.47 to 0.9 mV in the tolerance study). That cause is not shown. trim_taps now keeps two-clock
windows, searches +-1.6 mV to 0.1 mV around seeds taken one step beyond the neighbouring code,
and prints how many searches widened. In the eight-core run at commit 3bceff1 that version read
8.30 mV (steps 6.45 to 8.30 mV, one search widened, 653 clocks) and missed trim_step, so
trim_taps is back to the version of commit 184559c, whose landing run met the row. That version
read 7.75 mV (steps 7.05 to 7.75 mV) and a range of 28.80 mV in the whole runs of commits a358ec1,
eaa0fc1 and 5d9a846 (trim_taps, tt, extracted slice, trips to 0.1 mV at 50 ps with trtol = 1).
Why the other variants spread is still not shown.

### XSPICE devices set trtol to 1

The runs with the back end (the scan, near_trip, the ramp and sine64) were written with the
default truncation-error tolerance, and the README said so, but their logs read "Reducing trtol
to 1 for xspice 'A' devices": ngspice takes trtol = 1 for any deck that holds XSPICE devices
unless the option xtrtol names another value. Those runs paid for trtol = 1 all along, which is
why a clock with the back end cost about twice one without it. The test-mode runs now name
xtrtol = 7 with device bypass at a 200 ps step, which the transparent step study puts within
0.05 mV of 10 ps; over the 8 mismatch samples their untrimmed trips stayed within 0.05 mV of the
trtol = 1 run, with the same codes, at about 55% of the CPU (trim, tt). near_trip took 193
against 519 s. Normal-mode searches keep 50 ps with trtol = 1: bypass moved their trips by
0.56 mV and 100 ps by 0.84 mV (tolerance_study, tt), past the 0.25 mV they must hold.

### The ramp with xtrtol = 7 and bypass at ff_cold

The ramp took xtrtol = 7 with bypass for one whole run, after the same setting changed only
three unjudged codes of 166 at tt. At ff_cold it gave codes_seen 8 and no error 50 mV from a
threshold, but comparator 1 fired from -350 mV, 50 mV early, and 4 samples 25 mV or more from a
threshold were wrong, so ramp_inner_codes failed (ramp, ff_cold, extracted slice, commit
a358ec1). Which of the two options caused it was not run apart. The ramp is back at trtol = 1
without bypass, where every corner held in every earlier run.

### The back end lost in a clone with a capital in its path

In fresh clones at /tmp/ciA and /tmp/ciB every command bench with the back end (trim's scan,
near_trip) failed with "first frame at clock -1", or waited for ever, because ngspice lowercases
the d_cosim model line, sim_args included, and the .vvp at /tmp/cib/... does not exist. Every
earlier run had sat in an all-lowercase path. The benches now name the .vvp relative to the
working directory (the project folder), and fail at once if that path still holds a capital.
The ramp and sine64 were not affected, because signoff copies the file into the run folder.

### Ladder dummies sized for the wrong sub-ladder

The dummy sub-ladders at the ladder's ends were first sized for a sub-ladder of w = 0.35 um
resistors (about 19.5 kohm), but the slice's sub-ladder moved to wider resistors for the tree
time constant. With a 7.2 kohm sub-ladder the ladder bench showed the end segments 1.9% off an
eighth of the span. The dummies now follow the slice's w = 2 um sub-ladder (3.76 kohm at tt):
w = 2 um, l = 10.33 um, half a sub-ladder, and every segment is within 0.003% of an eighth of
the span (ladder bench, tt, schematic).

## Comparator slice layout

The slice is drawn by layout/comparator_slice.py (picture in doc/comparator_slice.png). Rows of
devices run across the slice, each with a wiring channel above (sources, drains, upper resistor
heads) and below (gates, lower heads). Every pin goes straight to its net's met2 track, and a net
that reaches several channels gets one met3 trunk. The shared nets (vip, vin, lclk, lclkb, nbias,
vdd, vss) run the full 48 um width, so seven slices can abut at that pitch.

The differential pairs do not take their trunks from the median pin, which put one twin's trunk
beside a clock and the other's in free space. The script gives them by hand, mirrored about
x = 24 um (TRUNKS), and every other trunk keeps two columns away from them. The channels that
carry a through-bus get a written track order (PLANS), in which a net may appear twice (a vss
shield) and an empty entry leaves a track free. For example, the gate channel of a quad row reads
refp, refn, source_a, source_b, vss, vip, vss, vin, vss, nbias from the row outward.

### Width models of res_high_po

The kit's ngspice library has its own model for each of the five listed widths, and at 2.85 um
that model is not monotonic in length below about 1 um (390 ohm at l = 0.5 um and 345 ohm at
1 um, 13 mV across, tt). The sign-off runs load the combined library instead, where res_high_po
at a listed width equals the width's own model and grows with length as expected. We sized every
slice resistor in the combined library at the voltage it sees in the circuit (6 mV for a step,
19 mV for an end, 0.17 V for each half of a load). The sub-ladder keeps its fractions: trim_tree
gives a step fraction of 0.074986 at tt against 0.075004 before (schematic).

### Split units with narrower fingers

Splitting the pairs and bleeds into units of four 4.5 um fingers moved the preamp output common
mode from 340 to 331 mV and its gain from 4.32 to 4.15 (slice_unit, tt, schematic), because the
models bin by finger width. The units now keep the schematic's fingers (9 um for the pairs and
bleeds, 10 um for the bias unit, 18 um for the slave tail), and slice_unit agrees with the
earlier schematic within 0.01 of gain and 0.1 mV of common mode.

### N-well notches and latch-up distance

PMOS of different widths side by side left notches narrower than 1.27 um in their shared n-well
(nwell.2a in both decks). Each run of PMOS on one well net now gets one well at the full row
height. Magic also flagged diffusion more than 15 um from a tap (LU.2, LU.3) in the tail and tree
rows, which now have taps in the middle as well as at the ends.

### Preamp outputs slower once extracted

The schematic carried an estimated 3 fF of wire on pre_p and pre_n. The first extraction put
54 fF on each, 14 fF of it between the two, and the preamp bandwidth fell from 657 to 356 MHz
(slice_gain, tt). Moving the bleeds into the quad rows, the tails above the ladder and the
latches under the loads, keeping a free column beside every trunk, and giving the preamp nets the
tracks nearest their rows brought the wiring to 43 fF and the bandwidth to 371 MHz at tt and
276 MHz at ss_hot (657 and 478 MHz on the schematic). About 20 fF of it is the drain strips of
the pairs and bleeds beside their source strips, which any fingered layout of these devices has.
The converter's decision bench with the extracted slice still decides right at 3 mV at tt, ss_hot
and ff_cold, and 3 mV is the smallest overdrive decided right every time at each of them
(ss_cold was not run). The bandwidth against its 500 MHz budget is open.

### Tree time constant

The tap tree's nodes carry 12 to 17 fF of wiring each, mostly between the source and drain stubs
of the switches, which run side by side through the 20-track channel above the tree row. The
time constant at the top tap rose from 127 to 186 ps at tt and from 160 to 231 ps at ss_cold
(trim_tree, extracted), inside the 250 ps budget.

### Gain with 80 mV of common mode

At ff_cold with the signal common mode 80 mV above the references, the preamp gain as comparator 1
is 2.89, on the schematic and on the extracted slice alike. The buffer holds its output within
30 mV of the ladder at every corner (397 to 426 mV, fe_op), so the slice's row holds the gain
with the common mode up to 30 mV either side (3.33 at ff_cold, extracted), and the 80 mV figure
is printed beside it.

### The extracted slices load the buffer more than estimated

With the seven extracted slices in place of the schematic, the tracking bandwidth fell from
1293 to 914 MHz at tt and the buffer pole from 1.37 to 0.82 GHz at ss_hot (track_ac, buffer_ac,
schematic front end), because the quads' wiring adds to the buffer output what the schematic's
60 fF wire estimate did not hold. The buffer_pole row keeps only 2% of margin at ss_hot. The
settling error rose from 0.08 to 0.92 mV at tt and to 1.35 mV at ss_cold, still a tenth of the
12.5 mV row. This is open: the next cut of the slice's input wiring or of the buffer's load
resistors has to win the margin back.

### Clock and nbias coupling on one twin

In Magic's netlist of the first drawing, master_n carried 1.15 fF to lclk against 0.06 fF on
master_p, slave_n 1.75 fF to lclkb against 0.21 fF, and vip 11.2 fF to nbias against 0.37 fF on
vin. The median rule had put one twin's trunk or track 0.14 um from a full-width bus and the
other's nowhere near it. With mirrored trunks, vss between the buses and the latch outputs and
nbias beyond the last shield, every one of the 20 pair rows of layout/coupling.py matches within
0.2 fF or 10% (the table is in README.md). The latches keep 0.18 against 0.29 fF to lclk, and the
same the other way round to lclkb, because lclk's gate lies left of the axis and lclkb's right.

### Trunks that settle next to the preamp outputs

With the preamp trunks placed by hand, the free-column search put the bias_p and then the vdd
trunk one column from pre_p, 4.7 fF each. bias_p, vdd, vss and nbias now have fixed trunks at the
slice's edges, and no searched trunk comes within two columns of a placed one. Two trunks placed
990 nm either side of the axis coupled pre_p to pre_n by 4.5 fF, which counts twice for a
differential signal, so the preamp trunks sit 2.97 um from the axis and the master and slave
trunks inside them.

### Loads mirrored instead of interleaved

The preamp loads were interleaved p n n p against gradients, but no order of two series
resistors a side can be both common-centroid and its own mirror with pre_p and pre_n exchanged.
Mirrored drops won, so the loads read p2 p1 n1 n2 with the preamp outputs on the two inner heads.
Each load's centroid then lies 1.9 um from the axis.

### All-vdd dummies and the reducer

Tail dummies with every terminal on vdd made Magic give one of them the whole vdd node's
diffusion (as = 187 um2, ps = 1.2358k), and layout/reduce_extracted.py stopped on the "k" suffix.
The tail dummies now sit on bias_p (gate, source and drain), which LVS drops like any shorted
dummy.

### Latch-up distance in the output row

The slave and CMOS-stage tails moved to the output row to make room for the tail dummies, and
Magic flagged their 18 um fingers as too far from the 2 um well taps (LU.3). The taps there are
now the row's full height.

### The planted fault no longer built

The quad fault drops refn from the second quad row, and the track plan refused a planned net
with no pin in its channel, so the faulty layout was never written and the fault counted as not
caught. A planned net without a pin now leaves its track empty, and LVS catches the fault.

### The slave's held decision fed back into the master

The first mirrored drawing put the slave's trunks 0.99 um outside the master's, and its track
plans ran master_p beside slave_p, so each master output carried 3.6 and 2.8 fF to the slave
output of its own side (0.40 and 0.57 fF before). When the slave turns transparent on the edge
that starts the master's regeneration, its outputs leave the old decision first and pull the
master away from it. A single decision of the slice alone then tripped at 2.78 mV after a low
decision and 7.16 mV after a high one at tt (reduction_check, Magic's netlist, 5 ps step, trips
to 0.01 mV), 4.4 mV of hysteresis, and trim_taps with its codes in four chains read a largest
step of 8.61 mV. The slave's trunks now run 10.56 um from the axis with slave_n on the left, vss
lies between the two latches' tracks in the channels they share, and a grounded resistor stands
between the slave and master loads. That left 0.61 mV of hysteresis the other way (4.65 mV after
a low decision, 4.05 mV after a high one), which is what the slave input pair's own gate-to-drain
capacitance gives, because it couples each master output to the slave output of the other side.
With each master track beside its own slave output in the channel under the slave (0.64 and
0.58 fF, against 0.15 and 0.18 fF crossed), that kick is cancelled: 4.686 against 4.694 mV at tt
and 4.571 mV after either decision at ss_hot (reduction_check, final drawing). Every pair still
matches its twin to the clocks, nbias and vdd (layout/coupling.py).

### Preamp outputs below 400 MHz

The preamp outputs carry 26.8 and 27.6 fF of wiring, down from 42.8 and 42.1 fF, and the
extracted preamp reaches 328 MHz at ss_hot (442 MHz at tt, slice_gain). The aim was 400 MHz at
ss_hot. With every wire capacitance on pre_p and pre_n scaled in a copy of the extracted ss_hot
deck (slice_gain), the first drawing gives 376 MHz at 35% of its wiring (15 fF), 386 MHz at 30%
and 398 MHz at 25% (10.6 fF), and this drawing 377 MHz at 15 fF and 403 MHz at 10 fF. So 400 MHz
needs about 10 fF a side, and the 15 fF that was budgeted gives about 377 MHz.

Three changes bought the 16 fF. The drain strips of the pairs, bleeds and boost pair leave the
finger on local interconnect and take metal 1 only over their top contacts, which halves the
coupling of a drain to the source strips beside it (2.85 to 1.53 fF for one pair unit in Magic,
drawn alone). The preamp trunks run on met4 and the boost pair sits on the axis of the second
quad row, so no preamp track runs past the master latch's drains. About 10 fF of what remains
on each output lies inside its devices (drain to source and gate of four pair units, two bleed
units and a boost device), and the 69 um trunk carries about 6 fF, close to what Magic gives a
lone met4 line of that length (5.2 fF). A wider track pitch (600 against 460 nm) changed nothing. A lower figure
needs fewer drain fingers on the preamp outputs or shorter rows between the quads and the master
latch.

We tried lighter bleeds in a copy of the extracted deck (every bleed finger's w, ad and as
scaled, slice_gain, not the schematic): at 75% of their width the preamp reaches 331 MHz at
ss_hot with a lowest gain of 3.44 at ff_cold, at 50% 378 MHz with 3.50. The bench does not print
the output common mode, which lighter bleeds raise, so neither is a proposal yet.

### Input devices off their centroids

Putting the boost pair between the halves of the second quad row pushed that row's units 3.8 um
outward, so a_sig and b_ref had their centroids 1.88 um right of the axis and a_ref and b_sig
1.88 um left of it, while each quad as a whole stayed centred. The first quad row now leaves the
same room empty on its axis, and every input device has its two units at the same x in both rows.

### Scratch decks without hsa

The first copies of the slice_gain deck, run by hand outside signoff, read the kit without
`ngbehavior=hsa` and gave 335 against 329 MHz at ss_hot and a gain of 3.49 against 3.33 at
ff_cold for an unchanged netlist. A copy must be run with a `.spiceinit` that sets hsa, named by
SPICE_USERINIT_DIR, and must reproduce signoff's figure before it is changed. The figures above
come from such runs.

## Trip memory

### The order of the levels is the level that follows

Searched trips depend on the order of the levels in a pass (0.89 mV at comparator 4, tt), and
we took that for a memory of the levels before each decision. Every run in this section was made
on the slice as first drawn, before the layout repairs below it in these notes. `make memory-study` measures it.
Comparators 1, 4 and 7 (code 4, mismatch-free, extracted slice) are searched to 0.05 mV at 50 ps
with trtol = 1, each level held for 0, 1, 2 or 3 conditioning clocks before the sample that is
decided, with the levels of a pass going up (1, 4, 7) or down (7, 4, 1). Every depth of one order
runs in one transient, deepest first. At each decision the bench reads the hold nodes, the
buffer outputs, the seven main taps, refp and the code-4 path of the tap tree, the preamp
outputs and tail nodes and the master latch, 50 ps before lclk crosses lclkb, and splits the
difference of two trips into the stages whose readings at the trip do not follow the level.
Trips in mV (memory_study, the slice as first drawn, commit 310995a, extracted and merged across
devices, 50 ps step with trtol = 1, 0.05 mV, no search widened):

| Corner | Comparator | Order | 0 | 1 | 2 | 3 conditioning samples |
|---|---|---|---|---|---|---|
| tt | 1 | up | -290.77 | -290.79 | -290.91 | -290.51 |
| tt | 1 | down | -291.28 | -291.35 | -291.14 | -291.02 |
| tt | 4 | up | 4.22 | 4.15 | 4.13 | 4.15 |
| tt | 4 | down | 5.02 | 4.99 | 5.02 | 4.99 |
| tt | 7 | up | 300.42 | 300.49 | 300.28 | 300.31 |
| tt | 7 | down | 300.14 | 299.93 | 299.95 | 299.88 |
| ss_cold | 1 | up | -284.02 | -284.65 | -284.67 | -284.41 |
| ss_cold | 1 | down | -284.11 | -284.88 | -284.58 | -284.74 |
| ss_cold | 4 | up | 4.36 | 4.20 | 4.31 | 4.10 |
| ss_cold | 4 | down | 4.27 | 4.43 | 4.45 | 4.43 |
| ss_cold | 7 | up | 293.86 | 293.65 | 293.63 | 293.23 |
| ss_cold | 7 | down | 293.77 | 293.56 | 293.48 | 293.46 |

`studies/memory_plots.py` draws these trips against depth and the residue nodes in time from
a run's folder (build/memory/ after `make memory-study`).

At tt comparator 4 lies 0.80 to 0.89 mV lower in the up order at every depth, and with one to
three conditioning samples its trips agree within 0.03 mV in each order. A memory of earlier
levels would shrink as conditioning samples are added, and this one does not move. At the trip the
hold nodes, buffer outputs and references of the two orders differ only by the difference of
the levels (their shares of the trip difference are within 0.04 mV), while the preamp output 50
ps before the latch edge differs by 3.8 mV (1.6 against 5.5 mV with three conditioning samples),
so the master trips on different inputs. The waveforms show why. A trip-level input leaves the
master short of 100 mV for 1.35 ns (up) and 2.2 ns (down) after lclk crosses lclkb, and the T/H
starts to track the next level 0.54 ns after that crossing (clk_th is taken from the latch
clocks). The buffer output and the preamp then swing towards the next comparator's level, and
the unresolved master follows them. In the up order comparator 4 is followed by comparator 7's
level (300 mV above), in the down order by comparator 1's (300 mV below), so the next level
pulls its trip down in one order and up in the other. Comparators 1 and 7 are followed by
levels on the same side in both orders (300 and 600 mV away), and their order differences are
smaller (0.23 to 0.56 mV at tt). At ss_cold the T/H moves 0.63 ns after the latch edge and the
master reaches 100 mV 0.9 to 1.5 ns after it, and comparator 4's order difference with
conditioning samples is smaller, -0.14 to -0.33 mV.

A guard clock proves it. With one-clock windows followed by one more clock of the same level, so
that the next level arrives a clock after the decision, the order difference at tt falls to
0.09 mV at comparators 1 and 4 and 0.19 mV at comparator 7 (memory_guard, same step and
resolution), and comparator 4's trip lies at 4.57 to 4.66 mV, between the two orders' 4.15 and
4.99 mV.

So the decision of one sample is moved by the level of the next, by about +-0.4 mV at comparator
4 for a 300 mV step at tt. That is an error of the converter in operation, not only of the
searches. The fix lies in the timing. Either the T/H starts to track only once the master has
resolved a trip-level input, well over 1 ns after the latch edge instead of 0.54 ns, or the
master's input pair is isolated from the preamp once the master holds.

### The levels before a decision reach one sample back

With the guard the decided sample still follows the previous comparator's level directly, and
the order difference is then that level's memory alone (memory_guard, 50 ps with trtol = 1,
0.05 mV, one-clock windows):

| Corner | Comparator 1 | Comparator 4 | Comparator 7 | Shares at comparator 4 |
|---|---|---|---|---|
| tt | 0.09 mV | 0.09 mV | 0.19 mV | none above 0.08 mV |
| ss_cold | 0.38 mV | 0.42 mV | 0.28 mV | preamp 0.28, T/H 0.10, reference 0.08, buffer -0.06 mV |

At ss_cold the preamp output at comparator 4's trip is the same in both orders (3.15 and
3.23 mV) while its input differs by 0.32 mV, so the preamp still carries the previous level, 300
mV away on the other side, one sample later. One conditioning sample removes it: from one to
three conditioning samples comparator 4's trips move by at most 0.03 mV in either order at
tt, and the order difference at ss_cold stays within -0.14 and
-0.33 mV, the next level's share. The memory of earlier levels therefore reaches one sample
back, 0.1 mV at tt and 0.4 mV at ss_cold. The outer comparators scatter by 0.2 to 0.6 mV
between depths without a trend (comparator 7 at ss_cold moves from 293.86 to 293.23 mV in the up
order), which we take to be the next level's pull on a slowly resolving master rather than
memory, since the guard run gives them 0.1 to 0.4 mV.

Each corner's run simulated 492 clocks in two transients, 2,317 CPU seconds at tt and 2,346 at
ss_cold (39 CPU minutes a corner), and the guard runs 118 clocks and 582 CPU seconds at tt, 147
clocks and 686 CPU seconds at ss_cold.

At half the step (25 ps with trtol = 1, one-clock windows only, tt) comparator 4's trips do not
move against a 50 ps run of the same shape (memory_study with --depths 0, 4.195 and 4.945 mV at
both steps), comparator 7's move by 0.14 and 0.19 mV and comparator 1's by 0.61 and 0.84 mV (memory_half_step, 66 clocks, 354 CPU seconds). The outer comparators'
trips at 50 ps are therefore good to about 0.2 (comparator 7) and 0.8 mV (comparator 1) at tt,
which is the same size as their scatter between depths, and only comparator 4's figures above
hold to the search's resolution. A slowly resolving master pulled by the next level is sensitive
to the time points around the latch edge, which is a further reason to move the T/H's edge.

### The previous decision: hysteresis in the schematic latches

On the slice alone (`make slice-memory`, comparator 4 at code 4, its inputs behind 300 ohm and
200 fF, the real clock buffer with 60 fF for the other six slices, one decision per transient at
5 ps, trips to 0.05 mV, input-referred with gain_ref) the schematic slice with 15 fF on each
preamp output repeats its last decision within a band. Its trip after a sample 20 mV below it
and after one 20 mV above it differ by 1.59 mV at tt and 0.88 mV at ss_cold. With the input
inside that band, the preamp output and the master are the same within 0.1 mV in both cases
until lclk rises, and the master then regenerates towards the old decision. The only state that
differs at that edge is the slave's, which has held the last decision through the whole tracking
phase and turns transparent on the same edge, so we take its input pair, whose drains still sit
on the old decision, to kick the master while it regenerates. The reduced extracted
slice in the same bench has no such band (-0.03 mV at ss_cold), so the layout's capacitances
happen to balance the kick, and the converter study, which runs the extracted slice, does not
see it. The slave should still wait for the master, with its clock device driven later than the
master's, before the schematic is trusted for this.

### A later tracking edge for the T/H

The first repair tried was the timing one: the T/H starts to track later, so that the next level
reaches the preamp only once a trip-level master has had longer to resolve. A late copy of th_b
in the clock buffer (an inverter whose pull-up is a current source from bias_p, into its own node
and a 2 x 2 um MIM capacitor, then an inverter) and a NOR of th_b and that copy in place of the
last inverter delay clk_th's rising edge only; its falling edge, the sampling instant, still
follows th_b through one NMOS. `studies/clock_timing.sp` measures the edges (schematic front end
and clock buffer, extracted slices, 5 ps step), the switch gate's rise after the latch clocks'
rising crossing and the switch gate's high time, with the original driver and two sizes of the
current source (2/16 and 1/4 of the 50 uA diode):

| Corner | Gate rise after the latch edge: original, 8 um, 4 um source | Gate high (track window): original, 8 um, 4 um |
|---|---|---|
| tt | 0.49, 1.14, 1.60 ns | 2.46, 1.83, 1.37 ns |
| ff_cold | 0.40, 0.91, 1.28 ns | 2.46, 1.97, 1.60 ns |
| ss_hot | 0.60, 1.41, 1.98 ns | 2.44, 1.65, 1.08 ns |
| ss_cold | 0.56, 1.50, 2.08 ns | 2.50, 1.58, 1.01 ns |

With the 4 um source the front end no longer settles in the shorter window: front_end_memory read
1.48 mV at ss_cold (0.4 allowed, 0.25 before). With the 8 um source it read 0.11 (tt), 0.14
(ss_hot), 0.015 (ff_cold) and 0.27 mV (ss_cold), and settling 0.61 to 1.45 mV (memory and
settling benches, schematic front end). The trips (memory_order, which is memory_study with no
conditioning samples: 50 ps with trtol = 1, trips to 0.05 mV, first drawing extracted), in mV,
levels up and levels down:

| Corner, driver | Comparator 1 | Comparator 4 | Comparator 7 |
|---|---|---|---|
| tt, original | -290.77, -291.28 | 4.22, 5.02 | 300.42, 300.14 |
| tt, 8 um | -290.23, -290.18 | 4.76, 4.57 | 299.88, 300.31 |
| tt, 4 um | -290.60, -290.51 | 5.04, 4.34 | 300.12, 300.44 |
| ss_cold, original | -284.02, -284.11 | 4.36, 4.27 | 293.86, 293.77 |
| ss_cold, 8 um | -284.60, -284.37 | 5.18, 3.59 | 293.84, 294.35 |

At tt comparator 4's order difference falls from -0.80 to +0.19 mV with the 8 um source and
turns to +0.70 mV with the 4 um one; at ss_cold it grows from +0.09 to +1.59 mV. The sign tells
the two mechanisms apart. In the up order comparator 4 follows comparator 1's level (300 mV
below) and is followed by comparator 7's (300 mV above): the next level's pull lowers its up trip
(a negative difference), while a memory of the previous level raises it (a positive one). The
later edge removes the pull and leaves the preamp less time after the T/H moves to recover from
the previous level, so the memory grows. The decision bench (first drawing extracted, 50 ps with
trtol = 1, trips searched to 0.25 mV and printed as the middle of the last bracket, levels interleaved
across comparators 1, 4 and 7 as the bench sets them), original driver against the 8 um source:

| Corner | memory_mv | Comparator 4 after +400, quiet, after -400 mV | min_overdrive_mv |
|---|---|---|---|
| tt | 1.125, 0.625 | 4.000, 4.125, 5.250 and 4.500, 4.625, 5.000 | 0.5, 1.0 |
| ss_cold | 1.125, 1.625 | 4.000, 4.125, 4.750 and 3.500, 4.375, 5.250 | 2.0, 2.0 |
| ss_hot | 0.875, 2.125 | 4.250, 4.375, 5.250 and 3.750, 4.875, 6.000 | 0.5, 2.0 |
| ff_cold | 2.625, 0.375 | 3.000, 3.375, 5.750 and 4.500, 4.375, 4.750 | 1.0, 0.5 |

The worst memory falls from 2.625 to 2.125 mV and moves from ff_cold, where the next level's pull
dominated, to ss_hot, where the slow preamp's recovery does; decision_overdrive stays within its
2 mV at every corner, at 2.0 mV at ss_cold and ss_hot.

On the slice the idle clock device of the master carries 10 to 19 nA during regeneration against
the 62 uA of the hold device (latch_isolation, a study deck, tt, ss_hot and ff_cold), so the
next level does not reach a regenerating master through a DC current in its input pair; it
arrives through capacitance, the input pair's gate-drain overlap and its floating source node,
less what the first drawing's wiring from pre_p to master_p (1.63 fF) happens to cancel. A later
edge cannot serve both mechanisms inside one 5 ns period: the preamp needs the time after the
T/H moves and the master needs the time before it. What would serve both lies in the slice: the
master's input pair neutralised (a copy of its gate-drain capacitance cross-coupled) or cut off
from the preamp while it regenerates, and a preamp that recovers faster (the 400 MHz aimed at
for ss_hot, or its outputs equalised by a strong switch while the T/H tracks), each a change to
the drawn slice. The 8 um driver is kept because the trim is found at tt, where it takes the
pull out of the trips (below), and because it lowers the worst memory figure.

### The time step at the sampling edge

With the later tracking edge the order of the levels no longer moved comparator 4 at tt, but
comparators 1 and 7 still moved with the time step: their trips (memory_order, tt, 8 um source)
read -290.23 and 299.88 mV at 50 ps, -290.13 and 300.73 mV at 25 ps and -290.51 and 300.35 mV at
12.5 ps in the up order, while comparator 4 read 4.758 mV at all three. trim_taps on the same
design read a largest step of 7.95 mV (up) and 8.05 mV (down) at 50 ps, with single trips
0.5 mV apart between the orders and the steps of one comparator scattered by 0.22 mV (standard
deviation), and 8.75 mV when split into eight processes at 25 ps.

`studies/startup_drift.sp` shows why. The converter at tt, 50 ps with trtol = 1, takes a
periodic input alternating between -300 and +300 mV, and the buffer output is read 0.1 ns before
every decision. In steady state every sample of one sign should hold the same level, and from
clock 60 on they wander by 0.74 mV (positive) and 0.83 mV (negative), 1.19 mV over all ten
positive samples read. `studies/startup_drift_grid.sp` forces a time point every 10 ps from 0.25
to 0.80 ns after each falling clock edge, where the switch gate falls; there the same samples
settle smoothly, by 0.32 mV over the first 60 clocks while the buffer's tail bias (pbias, behind
its 5 pF filter) moves by 0.3 mV from the operating point to its switching average, and then agree within 0.02 and 0.03 mV. So the integration error at the
switch's opening edge, which the model bench already avoids with such a grid (Held gain and
memory against the time step, below), moves every held sample of a large level by up to about
1 mV, and a smaller step does not remove it (25 ps is no better than 50 ps, 12.5 ps still moves
the outer trips by 0.4 mV). Comparator 4, whose held level is near zero, does not see it.

The converter session now has the model bench's grid, 10 ps from 0.4 to 1.0 ns after each
falling clock edge, as an option, and trim_taps uses it. The bias filter's settling is over
before the first code's bisection narrows: a wide search takes about 126 clocks, and from clock
60 on the held level moves by 0.03 mV or less.

### A guard clock in trim_taps

Before the grid, a trim_taps search deciding each level on the first of its two clocks, so that
the next level arrives a clock after the decision (the guard that took the next level's pull
out of the memory study), was tried on the first drawing with the original T/H driver (50 ps,
trtol = 1, trips to 0.1 mV, tt, extracted). It read 8.35 and 28.85 mV in one transient with the
levels up, 8.35 and 29.00 mV with them down, and 8.15 and 29.09 mV in four chains of codes,
with the steps of one comparator scattered by 0.36 mV (standard deviation) and the outer
comparators' trips 1 mV apart between the orders. The cause was the time step at the sampling
edge (the section above), which the guard does not touch, so the guard was not kept.

### trim_taps reproducible and split

With the 8 um driver and the grid, trim_taps' trips no longer depend on the order of its levels
or on the process they run in. Split into eight processes (comparators 1 to 4 and 5 to 7, each
group walking the codes in four chains, `--groups 2 --chains 4`, 50 ps with trtol = 1, trips to
0.1 mV, tt, first drawing extracted):

| Run | step_max_mv | range_mv | Clocks | CPU s | Wall |
|---|---|---|---|---|---|
| levels up (trim_taps_split) | 7.70 | 29.188 | 856 | 3,475 | 9.8 min with about ten runs on eight cores |
| levels down (trim_taps_split_down) | 7.75 | 29.188 | 856 | 4,199 | 16.4 min with about fourteen runs |

In one transient (trim_taps_one and trim_taps_down, the grid forced, 649 clocks, 2,892 and
2,935 CPU s) both orders read 7.65 and 29.10 mV, with every trip within 0.16 mV of the other
order's. The split moves single trips by up to 0.19 mV against the one transient in the same
order (comparators 3 and 7), a little under two resolutions, while trim_step moves by +0.05 mV
and trim_range by +0.09 mV, both within the search's 0.1 mV, so CI runs the split. A second
whole run of the split gave every trip again to the last digit.

Every trip of the split's two orders lies within 0.125 mV of the other's (56 trips), and each
comparator's steps lie within 0.1 to 0.2 mV of its own mean (7.62 mV at comparator 1, 7.30 mV
at comparator 4), against 6.65 to 8.75 mV without the grid. The larger mean steps of comparators
1 and 2 (7.62 and 7.47 mV against 7.30 to 7.40 mV for the others) repeat in both orders, so they
belong to the circuit; their cause was not studied.

### Limiting the preamp's overload

The slice has two clocks, lclk and lclkb, the clock buffer's CML pair with loads to vss. Their
levels (slice_memory, the real clock buffer, 60 fF for the other six slices):

| Corner | lclk high | lclk low | lclkb high | lclkb low |
|---|---|---|---|---|
| tt | 0.88 V | -0.03 V | 0.89 V | -0.03 V |
| ss_cold | 0.90 V | -0.02 V | 0.93 V | -0.02 V |
| ss_hot | 1.03 V | -0.02 V | 1.04 V | -0.02 V |
| ff_cold | 0.75 V | -0.03 V | 0.75 V | -0.03 V |

The preamp outputs sit at 0.34 V (tt) to 0.37 V (ss_cold), so an NMOS switch on lclk sees only
about 0.55 V of gate drive near balance, about its threshold with the source 0.35 V above its
body, and a PMOS switch on lclkb sees 0.35 V. Neither can equalise a small residue. In a
full-scale overload the outputs lie about 1 V apart (the swings below), the lower one far below
0.35 V, and there both switches conduct hard. A clocked switch also needs care with the gain rows, because fe_op reads
the preamp gain with the clocks at their starting levels (lclk high, T/H tracking), the phase in
which an equaliser on lclk conducts.

Three study copies of the schematic slice were tried, each with devices added between pre_p and
pre_n (bodies to vss, in studies/), and the diodes and the equaliser were also added to the
reduced extracted netlist:

| Copy | Device | Gate | Idea |
|---|---|---|---|
| comparator_slice_clamped | nfet_01v8 W = 4, L = 0.15 | nbias | on only once an output falls below about nbias - Vth |
| comparator_slice_diodes | two nfet_01v8 W = 4, L = 0.15, diode-connected back to back | own drain | off within a threshold of balance |
| comparator_slice_equalised | nfet_01v8 W = 4, L = 0.15 | lclk | on while the T/H tracks and the master holds |

Results on the slice alone (slice_memory, 5 ps, trips to 0.05 mV). The overload figure is the
trip after +-400 mV less the trip after 20 mV of the same sign, the swing is the largest preamp
output after -400 mV, and the gains come from the project's slice_gain and fe_op decks run on
each copy:

| Corner, preamp wiring | Copy | After 20 mV below | After 20 mV above | After -400 mV | After +400 mV | Hysteresis | Overload (-400, +400) | Swing after -400 mV |
|---|---|---|---|---|---|---|---|---|
| tt, 15 fF | schematic | 4.52 | 2.92 | 4.52 | 2.92 | 1.59 | 0.00, 0.00 | -981 |
| tt, 15 fF | clamped | 4.52 | 2.92 | 4.52 | 2.92 | 1.59 | 0.00, 0.00 | -929 |
| tt, 15 fF | diodes | 4.52 | 2.92 | 4.52 | 2.92 | 1.59 | 0.00, 0.00 | -783 |
| tt, 15 fF | equalised | 4.55 | 2.95 | 4.58 | 2.95 | 1.59 | 0.03, 0.00 | -969 |
| ss_cold, 15 fF | schematic | 4.17 | 3.30 | 4.17 | 3.33 | 0.88 | 0.00, 0.03 | -1106 |
| ss_cold, 15 fF | clamped | 4.17 | 3.30 | 4.17 | 3.33 | 0.88 | 0.00, 0.03 | -1065 |
| ss_cold, 15 fF | diodes | 4.17 | 3.30 | 4.20 | 3.33 | 0.88 | 0.03, 0.03 | -849 |
| ss_cold, 15 fF | equalised | 4.20 | 3.33 | 4.23 | 3.36 | 0.88 | 0.03, 0.03 | -1099 |
| ss_cold, 43 fF | schematic | 4.17 | 3.30 | 4.17 | 3.30 | 0.88 | 0.00, 0.00 | -1104 |
| ss_cold, 43 fF | diodes | 4.17 | 3.30 | 4.20 | 3.30 | 0.88 | 0.03, 0.00 | -848 |
| ss_cold, 43 fF | equalised | 4.20 | 3.33 | 4.23 | 3.33 | 0.88 | 0.03, 0.00 | -1098 |
| ss_cold, extracted | reduced netlist | 4.64 | 4.67 | 4.70 | 4.67 | -0.03 | 0.06, 0.00 | -1119 |
| ss_cold, extracted | with diodes | 4.67 | 4.64 | 4.77 | 4.67 | 0.03 | 0.09, 0.03 | -845 |
| ss_cold, extracted | with equaliser | 4.64 | 4.67 | 4.77 | 4.73 | -0.03 | 0.13, 0.06 | -1092 |

Trips and their differences are in mV, swings in mV of pre_p - pre_n. The preamp gains (V/V, the
rows need 3 at every corner) and the bandwidth of slice_gain's own set-up:

| Corner | Copy | slice_gain preamp_gain_min | Preamp bandwidth | fe_op preamp_gain_c1, c4, c7 |
|---|---|---|---|---|
| tt | schematic | 4.17 | 657 MHz | 4.30, 4.31, 4.30 |
| tt | clamped | 4.17 | 624 MHz | 4.30, 4.31, 4.30 |
| tt | diodes | 4.17 | 574 MHz | 4.30, 4.31, 4.30 |
| tt | equalised | 4.17 | 627 MHz | 4.26, 4.27, 4.25 |
| ss_cold | schematic | 5.62 | 487 MHz | 4.89, 4.83, 4.89 |
| ss_cold | clamped | 5.62 | 464 MHz | 4.89, 4.83, 4.89 |
| ss_cold | diodes | 5.62 | 426 MHz | 4.89, 4.83, 4.89 |
| ss_cold | equalised | 5.62 | 465 MHz | 4.88, 4.83, 4.89 |
| ss_hot | schematic | 4.73 | 478 MHz | 4.84, 4.87, 4.84 |
| ss_hot | clamped | 4.73 | 453 MHz | 4.84, 4.87, 4.84 |
| ss_hot | diodes | 4.73 | 417 MHz | 4.84, 4.87, 4.84 |
| ss_hot | equalised | 4.73 | 455 MHz | 3.85, 3.91, 3.85 |
| ff_cold | schematic | 3.33 | 1006 MHz | 3.43, 3.45, 3.43 |
| ff_cold | clamped | 3.33 | 958 MHz | 3.43, 3.45, 3.43 |
| ff_cold | diodes | 3.33 | 878 MHz | 3.43, 3.45, 3.43 |
| ff_cold | equalised | 3.33 | 962 MHz | 3.43, 3.45, 3.43 |

None of them changes the trips, because on the slice alone there is no overload memory left to
remove: at most 0.06 mV on the unmodified slices (the schematic with 15 fF at tt and ss_cold or
43 fF at ss_cold on each preamp output, and the reduced extracted slice at ss_cold), and up to
0.13 mV on the copies. The clamps take 4% (nbias gate) and 23% (diodes) off the full-scale
swing at ss_cold, the equaliser almost nothing, and the diodes cost 13% of the preamp bandwidth
(478 to 417 MHz at ss_hot, the corner the bandwidth target is set at). Every copy keeps
slice_preamp_gain and preamp_gain_c1, c4 and c7 at 3.33 or more at every corner (ff_cold is the
lowest for all four, as for the schematic). The equaliser is the only one that moves a gain
row: at ss_hot lclk's high level of 1.03 V turns it on in fe_op's clock state, and the gain falls
from 4.87 to 3.91.

The overload memory recorded earlier for the slice alone on Magic's own netlist (trips of 6.28
and 3.90 mV after -400 and +400 mV against 4.90 mV at tt) does not appear with the reduced
netlist and the real clock buffer in this bench, and Magic's netlist was not run here. The
memory that is left in the converter (0.28 mV in the preamp at ss_cold, one sample back) comes
from a full 300 mV step seen through the T/H and buffer. None of the copies was run in the
converter, so none is proposed for the cell yet.

## Crossed corners

### Outer trips beyond the fe_op sweep at sf_hot

fe_op finds the trips of comparators 1 and 7 by DC sweeps over -0.35 to -0.25 V and 0.25 to
0.35 V. At sf_hot (1.71 V, 85 C, low resistors) neither sweep crosses the trip, so the measures
fail and signoff voids the whole run, G and tail margin included. The run's log shows G = 0.856
and G x H = 0.874 from the transient part, so with the T/H tracking the outer trips lie just
beyond 350 mV. The ladder ends come from the bench, so a low G moves every threshold outward in
input terms, and the same spread gives the ramp's 7 inner code errors there (first converter,
commit 21f9169). The front-end repairs of design review row 17 (a Widlar reference less a fixed
current, L = 0.16 um tails) mended it: in the last crossings run (commit 017633a) G x H /
gain_ref is 0.965 at sf_hot, both sweeps cross their trips, and the ramp has no inner code
error there.

### Preamp gain below 3 where the buffer common mode moves

fe_op reads preamp gains of 2.44 to 2.47 at ff_hot_low (1.71 V, 85 C, high resistors) and 2.82
and 2.85 at comparators 1 and 7 at ss_cold_lowrc (1.71 V, -20 C, low resistors), against the
project's row of 3 (schematic). The buffer output common mode is 564 mV and 303 mV there, 164 mV
above and 97 mV below the 0.40 V ladder, where the budget allows 80 mV. The likely cause is that
every I·R level follows the resistor corner while the replica tracks the transistor corner, and
the crossings pull the two apart (first converter, commit 21f9169). After the front-end repairs
the last crossings run (commit 017633a) reads preamp gains of 3.23 and 4.0 at those two
crossings, with the common mode at 496 and 346 mV; the 96 mV at ff_hot_low is still past the
budget, which no row holds, and stays on signoff/pending.

## Back end flow

### Code register with half a period at the slow corner

With code registered on the rising edge, the stock flow leaves -0.166 ns of setup slack at the
slow corner (ss_100C_1v60 with the 5% derate, routed, flow bench). The path starts at a
therm_sync flop on the falling edge (dfrtn_1, whose clock to output is 1.0 ns into six loads),
goes through the majority and one-hot logic and ends at code on the next rising edge. Timing
repair after the clock tree brings it to -0.077 ns on placement parasitics and stops there, and
the routed wires lose another 0.09 ns. Letting the repair change footprints (MATCH_CELL_FOOTPRINT
= 0) gave the same -0.077 ns after the tree. The fix is in the RTL: code registered on the
falling edge, so the encoder has a whole period. With that change in the RTL the same flow gives
+0.051 ns at slow and +0.122 ns at fast, with no violation (flow bench, commit 30617e5). The worst path is
then test_mode, 1 ns after the rising edge, into the code register's enable on the falling edge.

### therm's input delay in the SDC

The SDC set therm's max input delay at 1.0 ns (min 0.1 ns) from the registers' mean clock
arrival, on the comment that therm settles within the 0.7 ns regeneration and the CMOS stage. The
routed tree puts that mean 0.559 ns after the clk pin at the slow Liberty corner, so the flow
timed therm as arriving 1.56 ns after clk_digital's rising edge. No bench compared the two:
capture_margin is a study at 50 mV of overdrive, and the flow times the back end against the
SDC alone. The therm_arrival bench (the whole converter, extracted slices, trim code 4, 10 fF on
each therm and on clk_digital, 50 ps step with trtol = 1) searches every comparator's quiet trip
to 0.25 mV, then decides 3 mV past it right after an opposite full-scale sample, both sides, and
times therm's last mid-rail crossing from clk_digital's rising mid-rail crossing: 1.893 (tt),
2.001 (ss_cold), 2.226 (ss_hot) and 1.684 ns (ff_cold), the latest always a rising therm. Held
to 1.559 ns, the therm_arrival row failed at every corner. At 25 ps ss_hot reads 2.249 ns
(comparator 7 rising; single arrivals move by up to 0.06 ns, the falling ones most), and at ff,
1.89 V, 85 C, outside the four corners, 2.256 ns (therm_arrival_extra). The earliest change
after a full-scale decision is 1.077 ns at ff_cold (1.425 ns at ss_hot at both steps) and
0.997 ns at that ff hot corner. With the comparators searched and checked from 7 down to 1
(therm_arrival_down) the latest reads 2.219 (ss_hot) and 1.882 ns (tt), within 0.011 ns of the
order up, though single arrivals move by up to 0.08 ns; the earliest moves by 0.003 ns. The waveforms at ss_hot (25 ps) show clk_digital high for about
2.5 ns and the last therm crossing about 0.25 ns before clk_digital falls at the core's pin.

The fix is in the SDC: therm's delays count from the clk pin, where clk_digital arrives, so the
bench's figure is the delay itself and no tree latency has to be taken off it. Max 2.3 ns covers
all of the figures above; min 0.9 ns covers the earliest. The rows therm_arrival and
therm_earliest hold the bench to the SDC's two numbers, and a unit test checks that the rows and
the SDC agree. With max 2.25 ns the flow gave the therm paths +0.095 ns of setup slack at slow
(a buf_2 of 0.249 ns after each port, dfrtn_1 setup 0.358 ns, the capture edge 0.552 ns late);
with 2.3 ns the repair chose buf_6 (0.216 ns) and the flow reads +0.080 ns at slow and
+0.089 ns at fast, the therm paths +0.080 and +0.164 ns, no violation (make flow; OpenSTA on its
routed database). The delay buffers that the flow put on each therm input are gone: the hold
check on these paths has about 3 ns to spare at either min delay. The setup margin is now about
0.08 ns, not the 0.67 ns that the flow reported before.

## Model

### DC sweeps of the whole core in gmin stepping

The first model bench found the trip points with a DC sweep of the input over +-420 mV in 2 mV
steps, with the T/H tracking. Every one of the 421 points fell back to dynamic gmin stepping,
with or without `rshunt` and with `itl2` raised to 1000, so the sweep alone took 8.5 minutes at
tt against a budget of two minutes for the whole bench. The trips now come from a transient ramp
up and back down with both clock inputs held in the track phase, so the latch clocks stand
still. The preamp lags the ramp by about 0.7 ns, which puts the two crossings 5.4 mV apart at
4 mV/ns, and their mean cancels the lag. At tt, 4 mV/ns gives the same trips at a 1 ns step as
at 0.25 ns to 0.002 mV (-305.58 to +313.43 mV, code 4), and 8 mV/ns at 1 ns agrees with both to
0.014 mV, at 10 s of CPU against 36 s. The bench uses 8 mV/ns and 1 ns.

### Noise runs with nothing to save

With a `.save` line for the ramp's nodes the two `.noise` runs stopped with "no data saved for
Noise analysis" and the bench printed empty noise figures. The nodes are now named by a `save`
command after the noise runs, just before the ramp. The figure reader takes an empty value as a
missing figure, so such a run fails rather than passing a zero.

### A bench script named like the package

The bench was first written as benches/model.py. The tests put benches/ on the path, where that
file hid the model/ package and every import of model.measure failed. The bench is now
benches/model_bench.py.

### Held gain and memory against the time step

The step transient first ran at a 25 ps largest step, as the settling bench does. There it read a
memory of -1,400 to -2,200 ppm at tt, ss_cold and ff_cold and +100 ppm at ss_hot, which no
circuit effect explained. The same deck at ff_cold against a 5 ps step:

| Step | Held gain H | Held offset (mV) | Memory, falling and rising (ppm) | Wall s |
|---|---|---|---|---|
| 5 ps (reference) | 1.04012 | -0.01 | 2, 21 | 171 |
| 10 ps | 1.04093 | -0.15 | 698, 668 | 100 |
| 25 ps | 1.03377 | 3.02 | -5,683, 1,323 | not timed alone |
| 25 ps, trtol = 1 | 1.03883 | 0.05 | 301, 424 | 68 |
| 50 ps, trtol = 1 | 1.03795 | 0.00 | -324, 51 | 53 |
| 50 ps, 10 ps points 0.45 to 0.95 ns after each clock edge | 1.04008 | -0.01 | 71, 9 | 71 |

The memory was the integration error at the switch's opening edge, and the held gain moved with it
by 0.6%, which would have moved gain_ratio by as much. The bench now runs at 50 ps and forces
time points every 10 ps from 0.4 to 1.0 ns after each falling clock edge, where the switch gate
falls at every corner, and it stops if the measured gate edge comes within 0.1 ns of either end of
that window. The wall times were taken one or two runs at a time on a loaded machine.

### trim_taps on the repaired drawing

With the repaired drawing and the per-device netlist in the converter, trim_taps read a largest
step of 8.35 mV (trim_taps at tt, 50 ps with trtol = 1, one transient, levels up), over the row's
8.0 mV. Every other variant also missed: 8.35 mV with the levels going down, 8.64 mV with the
codes in four chains, 8.25 mV with the chains at 25 ps, and 8.25 mV with the chains deciding each
level on the first of its two clocks, levels down. The steps of one comparator spread over about
2 mV (6.35 to 8.64 mV) while their mean stays near 7.4 mV, and comparator 1 alternates between
long and short steps, which is the signature of trips that each carry an error of their own. The
chains give exactly the one-transient trips of codes 4 and 5, whose levels are the same in both,
and move the others by up to 0.9 mV, and halving the step moves comparators 1 and 7 by up to 1.1
mV. So the trips still carry their history and the time step by more than the row's 0.25 mV
margin on the first drawing, and neither the drawing nor the reducer is what moves them. Because
a locked row that was met may not be missed, the converter benches keep the first drawing and its
merged netlist, whose deterministic run gives 7.75 mV, and the repaired drawing stays in the
history (commit 880b120) until the trips are reproducible. The guard-clock variant in the same
order as CI (levels up) was stopped before it finished and gave no figure.

With the later tracking edge and the sampling-edge grid, the repaired drawing and its
per-device netlist (the layout and reducer files of commit 449d7e9's parent, on commit 4b9fb56,
in a separate work tree) read 7.825 mV and 29.081 mV (trim_taps split, levels up, tt, the
repaired drawing extracted with its per-device netlist, 50 ps with trtol = 1, grid forced,
trips to 0.1 mV), inside
both rows; its trips lie 0.06 to 0.62 mV above the first drawing's. Levels down it reads 7.75
and 28.931 mV, within 0.2 mV of the up order in both figures, but single trips of comparators 2,
3 and 6 lie about 0.31 mV higher in the up order at every code (0.375 mV at most), an order
effect three times the first drawing's that cancels in the steps. The decision bench on it (no
grid) reads memory_mv 0.875 mV at ss_cold and at ss_hot (1.625 and 2.125 mV on the first
drawing) and decision_overdrive 1.0 and 2.0 mV, so its faster preamp (328 against 276 MHz at
ss_hot) shortens the recovery that the later tracking edge exposed. At tt and ff_cold it reads
1.125 and 0.875 mV (0.625 and 0.375 mV on the first drawing), so its worst memory is 1.125 mV
against the first drawing's 2.125 mV, with decision_overdrive 1.0 and 0.5 mV. Its ramps meet
every ramp row at every corner, fe_op its gain rows (preamp gain 3.43 at ff_cold, gain_ratio
0.981 to 1.040) and sine64 14.18 mW and a model agreement of 0.027 dB (signoff sim of ramp, fe_op,
decision and sine64 in the same work tree). Its trim samples, near_threshold, near_trip and the
faults were not run on it, nor a whole `signoff run`, so it is still not in the converter.

### The decision bench's memory figure

The decision bench had one search after full scale, with each level preceded by a full-scale
sample on the far side of the quiet trip. In that search a move towards the last sample and a
move away from it pull the trip the same way for levels on both sides, so what it reports is a
width, not the memory of one sign. It now searches once after +400 mV and once after -400 mV and
prints memory_mv, the larger move of the two from the quiet trip. The new searches run after the
overdrive checks, so the levels before and after every check are those of the earlier runs and
the slice_decision and decision_overdrive figures are unchanged. On the first drawing at ss_cold
the new figure was 1.125 mV (comparator 7 moved +0.63 and +1.13 mV after +400 and -400 mV), and
comparator 1 moved +0.88 mV after either sign, so part of the move is the quiet search's own
history: its levels are interleaved with the other comparators', 300 mV away, and each decided
sample is followed at once by another comparator's level, which the memory study shows pulls an
unresolved master.

