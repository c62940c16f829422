Lestrel T/H and buffer on their own, small-signal bandwidth into a stand-in of the seven slices

.include $ROOT/benches/slice_standin.spice

* supplies and bias, with the bench's own parts on a separate supply
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0
ibias vdd_bench nbias 100u
rbias nbias vss 1meg
xmaster1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xmaster2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xmaster3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xmaster4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58

* buffer alone, driven directly at the hold-node common mode
vbufp bufinp 0 dc 0.45 ac 0.5
vbufn bufinn 0 dc 0.45 ac 0.5 180
xbuf_alone bufinp bufinn bufoutp bufoutn nbias vdd vss input_buffer
xload_alone_p bufoutp vdd_bench vss slice_standin
xload_alone_n bufoutn vdd_bench vss slice_standin

* output node alone: inputs held, a differential test current into the outputs
vquietp quietp 0 0.45
vquietn quietn 0 0.45
xbuf_zout quietp quietn zoutp zoutn nbias vdd vss input_buffer
xload_zout_p zoutp vdd_bench vss slice_standin
xload_zout_n zoutn vdd_bench vss slice_standin
itest_outp 0 zoutp dc 0 ac 0.5
itest_outn 0 zoutn dc 0 ac 0.5 180

* T/H held in track by transparent, then the buffer, from the 500 ohm source
vsrcp srcp 0 dc 0.45 ac 0.5
vsrcn srcn 0 dc 0.45 ac 0.5 180
rsrcp srcp vinp 500
rsrcn srcn vinn 500
vclk clk_th 0 0
vtransparent transparent 0 {vdd}
xth vinp vinn holdp holdn clk_th transparent vdd vss track_hold
xbuf holdp holdn outp outn nbias vdd vss input_buffer
xloadp outp vdd_bench vss slice_standin
xloadn outn vdd_bench vss slice_standin

* switch resistance at mid-scale and at the top of the range, from a test current into the
* hold side of two more tracking copies
vmid mid 0 0.45
vtop top 0 0.65
xth_mid mid mid ron_mid ron_mid_n clk_th transparent vdd vss track_hold
xth_top top top ron_top ron_top_n clk_th transparent vdd vss track_hold
itest_mid 0 ron_mid dc 0 ac 1
itest_top 0 ron_top dc 0 ac 1

.save v(bufoutp) v(bufoutn) v(outp) v(outn) v(holdp) v(holdn) v(ron_mid) v(ron_top) v(zoutp) v(zoutn)

.control
ac dec 40 1meg 20g

* Each response is taken against its own value at 1 MHz. buffer_pole_ghz is the output
* node's own pole. The buffer's full response peaks from its source-node capacitance and
* reaches -3 dB much later (buffer_f3db_ghz).
let buffer_db = db(v(bufoutp) - v(bufoutn)) - db(v(bufoutp)[0] - v(bufoutn)[0])
let output_db = db(v(zoutp) - v(zoutn)) - db(v(zoutp)[0] - v(zoutn)[0])
let track_db = db(v(outp) - v(outn)) - db(v(outp)[0] - v(outn)[0])
let hold_db = db(v(holdp) - v(holdn)) - db(v(holdp)[0] - v(holdn)[0])
meas ac output_corner when output_db=-3 fall=1
meas ac buffer_corner when buffer_db=-3 fall=1
meas ac track_corner when track_db=-3 fall=1
meas ac hold_corner when hold_db=-3 fall=1
meas ac buffer_peak_db max buffer_db
meas ac track_peak_db max track_db

let buffer_pole_ghz = output_corner / 1e9
let buffer_f3db_ghz = buffer_corner / 1e9
let f3db_mhz = track_corner / 1e6
let hold_pole_ghz = hold_corner / 1e9
let track_dc_gain = mag(v(outp)[0] - v(outn)[0])
let ron_mid_ohm = mag(v(ron_mid)[0])
let ron_top_ohm = mag(v(ron_top)[0])
let hold_cap_ff = 1e15 / (2 * pi * hold_corner * (500 + ron_mid_ohm))
echo "buffer_pole_ghz = $&buffer_pole_ghz"
echo "buffer_f3db_ghz = $&buffer_f3db_ghz"
echo "f3db_mhz = $&f3db_mhz"
echo "hold_pole_ghz = $&hold_pole_ghz"
echo "track_dc_gain = $&track_dc_gain"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_top_ohm = $&ron_top_ohm"
echo "hold_cap_ff = $&hold_cap_ff"
.endc
.end
