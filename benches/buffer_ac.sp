Lestrel converter, pole of the buffer output node with the seven slices on it

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice

* converter input held at 0.45 V behind 500 ohm
vinp_source vinp_s 0 0.45
vinn_source vinn_s 0 0.45
rinp vinp_s vinp 500
rinn vinn_s vinn 500

vtransparent transparent_s 0 {vdd}
rtransparent transparent_s transparent 50

* The bench reaches the core's inner nets by their flattened names (xcore.outp), which
* ngspice merges with the core's own nets.

* differential test current into the buffer outputs
itest_outp 0 xcore.outp dc 0 ac 0.5
itest_outn 0 xcore.outn dc 0 ac 0.5 180

* The 1 uF parts hold the buffer inputs at AC ground for the first run and are shrunk to
* 1 aF afterwards. The 1 Gohm parts give open hold nodes their level in the last run.
vcm cm 0 0.45
cshort_p xcore.holdp 0 1u
cshort_n xcore.holdn 0 1u
rleak_p xcore.holdp cm 1g
rleak_n xcore.holdn cm 1g

.save v(xcore.outp) v(xcore.outn) v(vdd)

.control
* buffer inputs held, T/H transparent, clocks at their starting levels (clkp high)
op
let supply = v(vdd)
set supply_level = $&supply
ac dec 40 1meg 20g
let output_db = db(v(xcore.outp) - v(xcore.outn)) - db(v(xcore.outp)[0] - v(xcore.outn)[0])
meas ac pole_held_hz when output_db=-3 fall=1
let output_ohm = mag(v(xcore.outp)[0] - v(xcore.outn)[0])
set pole_held = $&pole_held_hz
set output_level = $&output_ohm

* T/H tracking from the 500 ohm source
alter cshort_p = 1e-18
alter cshort_n = 1e-18
ac dec 40 1meg 20g
let output_db = db(v(xcore.outp) - v(xcore.outn)) - db(v(xcore.outp)[0] - v(xcore.outn)[0])
meas ac pole_track_hz when output_db=-3 fall=1
set pole_track = $&pole_track_hz

* T/H holding, clocks swapped (clkp low) so every master latch tracks its preamp
alter vtransparent = 0
alter @vclkp_source[pulse] = [ 0 $supply_level 4.95n 100p 100p 2.4n 5n ]
alter @vclkn_source[pulse] = [ $supply_level 0 4.95n 100p 100p 2.4n 5n ]
ac dec 40 1meg 20g
let output_db = db(v(xcore.outp) - v(xcore.outn)) - db(v(xcore.outp)[0] - v(xcore.outn)[0])
meas ac pole_hold_hz when output_db=-3 fall=1

* the figure is the lowest of the three
let buffer_pole_ghz = min(min($pole_held, $pole_track), pole_hold_hz) / 1e9
echo "buffer_pole_ghz = $&buffer_pole_ghz"
echo "output_ohm = $output_level"
.endc
.end
