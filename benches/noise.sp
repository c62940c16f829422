Lestrel converter, noise estimate at the hold node from .noise, with the real loads

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice

* converter input, 0.45 V common mode behind 500 ohm
vinp_source vinp_s 0 dc 0.45 ac 0.5
vinn_source vinn_s 0 dc 0.45 ac 0.5 180
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* Tracking core, the fixture's own: T/H held in track, so the noise on its hold nodes is
* what each sample freezes
vtransparent transparent_s 0 {vdd}
rtransparent transparent_s transparent 50

* Holding core: its clock pins are swapped, so with transparent low its switches are open
* and its masters track their preamps, as in a hold phase. It has its own references and
* bias so that the tracking core keeps its levels.
vrefp_hold_source vrefp_hold_s 0 {0.40 + 0.2*gain_ref}
rrefp_hold vrefp_hold_s vrefp_hold 10
vrefn_hold_source vrefn_hold_s 0 {0.40 - 0.2*gain_ref}
rrefn_hold vrefn_hold_s vrefn_hold 10
ibias_hold_source 0 ibias_hold 100u
ribias_hold ibias_hold 0 1meg
vtransparent_hold transparent_hold 0 0
rinp_hold vinp_s vinp_hold 500
rinn_hold vinn_s vinn_hold 500
xhold vinp_hold vinn_hold vrefp_hold vrefn_hold ibias_hold clkn clkp transparent_hold
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20
+ therm_hold0 therm_hold1 therm_hold2 therm_hold3 therm_hold4 therm_hold5 therm_hold6 clk_digital_hold vdd 0 lestrel_core

* The open hold nodes get their level through 1 Gohm controlled sources, which add no noise
* and sit three decades below the start of the sweep. The bench reaches them by their
* flattened names, which ngspice merges with the core's own nets.
vcm cm 0 0.45
gleak_p xhold.holdp cm xhold.holdp cm 1e-9
gleak_n xhold.holdn cm xhold.holdn cm 1e-9

.control
* buffer gain from the hold nodes at low frequency
ac lin 1 1meg 1meg
let buffer_gain = mag(v(xcore.outp) - v(xcore.outn)) / mag(v(xcore.holdp) - v(xcore.holdn))

* The trailing 1000 asks for per-device totals without a summary at every point
noise v(xcore.holdp, xcore.holdn) vinp_source dec 20 10k 30g
noise v(xhold.outp, xhold.outn) vinp_source dec 20 10k 30g 1000

* shares of the buffer's output noise, referred to the hold node
setplot noise4
let gain = ac1.buffer_gain
let tail_noise_mv = 1000 / gain * sqrt(onoise_total.m.xhold.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xhold.xbuffer.xtail_n.msky130_fd_pr__pfet_01v8^2)
let pair_noise_mv = 1000 / gain * sqrt(onoise_total.m.xhold.xbuffer.xpair_p.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xhold.xbuffer.xpair_n.msky130_fd_pr__pfet_01v8^2)
let load_noise_mv = 1000 / gain * sqrt(onoise_total_r.xhold.xbuffer.xload_p.rbody^2 + onoise_total_r.xhold.xbuffer.xload_p.rhead^2 + onoise_total_r.xhold.xbuffer.xload_n.rbody^2 + onoise_total_r.xhold.xbuffer.xload_n.rhead^2)
let buffer_noise_mv = 1000 * onoise_total / gain
let sampled_noise_mv = 1000 * noise2.onoise_total
let hold_noise_mv = sqrt(sampled_noise_mv^2 + buffer_noise_mv^2)

echo "hold_noise_mv = $&hold_noise_mv"
echo "sampled_noise_mv = $&sampled_noise_mv"
echo "buffer_noise_mv = $&buffer_noise_mv"
echo "tail_noise_mv = $&tail_noise_mv"
echo "pair_noise_mv = $&pair_noise_mv"
echo "load_noise_mv = $&load_noise_mv"
echo "noise_gain = $&gain"
.endc
.end
