Lestrel converter, tracking bandwidth from the 500 ohm source to the buffer output

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice

* converter input, 0.45 V common mode behind 500 ohm
vinp_source vinp_s 0 dc 0.45 ac 0.5
vinn_source vinn_s 0 dc 0.45 ac 0.5 180
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* T/H held in track
vtransparent transparent_s 0 {vdd}
rtransparent transparent_s transparent 50

.save v(xcore.outp) v(xcore.outn) v(xcore.holdp) v(xcore.holdn)

.control
* The operating point takes the clocks at their starting levels (clkp high), so the latch
* clocks sit in the track phase with every master latch holding and every slave transparent.
ac dec 40 1meg 20g

let track_db = db(v(xcore.outp) - v(xcore.outn)) - db(v(xcore.outp)[0] - v(xcore.outn)[0])
let hold_db = db(v(xcore.holdp) - v(xcore.holdn)) - db(v(xcore.holdp)[0] - v(xcore.holdn)[0])
meas ac track_3db_hz when track_db=-3 fall=1
meas ac hold_3db_hz when hold_db=-3 fall=1
meas ac track_peak_db max track_db

let f3db_mhz = track_3db_hz / 1e6
let hold_pole_ghz = hold_3db_hz / 1e9
let track_dc_gain = mag(v(xcore.outp)[0] - v(xcore.outn)[0])
echo "f3db_mhz = $&f3db_mhz"
echo "hold_pole_ghz = $&hold_pole_ghz"
echo "track_dc_gain = $&track_dc_gain"
.endc
.end
