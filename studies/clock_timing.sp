Lestrel clock timing: the T/H clock's edges against the latch clocks' crossings

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice
vtransparent transparent 0 0

* a level near comparator 4's trip, so that its master resolves slowly
vinp_source vinp_s 0 {0.45 + 0.0022}
vinn_source vinn_s 0 {0.45 - 0.0022}
rinp vinp_s vinp 500
rinn vinn_s vinn 500

.options klu
.save v(xcore.lclk) v(xcore.lclkb) v(xcore.clk_th) v(vdd) v(xcore.xtrack.gate)
.tran 5p {6*period} 0 10p

.control
run
let half = v(vdd)[0] / 2
meas tran latch_rise when v(xcore.lclk)=v(xcore.lclkb) rise=1 td=12n
meas tran th_rise when v(xcore.clk_th)=$&half rise=1 from=$&latch_rise
meas tran gate_rise when v(xcore.xtrack.gate)=$&half rise=1 from=$&latch_rise
meas tran latch_fall when v(xcore.lclk)=v(xcore.lclkb) fall=1 from=$&latch_rise
meas tran th_fall when v(xcore.clk_th)=$&half fall=1 from=$&latch_fall
meas tran gate_fall when v(xcore.xtrack.gate)=$&half fall=1 from=$&latch_fall
let track_delay_ps = 1e12 * (th_rise - latch_rise)
let gate_delay_ps = 1e12 * (gate_rise - latch_rise)
let sample_delay_ps = 1e12 * (th_fall - latch_fall)
let gate_sample_delay_ps = 1e12 * (gate_fall - latch_fall)
let track_window_ps = 1e12 * (gate_fall - gate_rise)
echo "track_delay_ps = $&track_delay_ps"
echo "gate_delay_ps = $&gate_delay_ps"
echo "sample_delay_ps = $&sample_delay_ps"
echo "gate_sample_delay_ps = $&gate_sample_delay_ps"
echo "track_window_ps = $&track_window_ps"
.endc
.end
