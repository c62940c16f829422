Lestrel converter, held levels on the whole core: gains, pedestal, output common mode, tail headroom, preamp gain

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice

* Differential input, 0.45 V common mode, each side behind 500 ohm. The levels 0, +-300,
* +-400 and +-450 mV last two clocks each and change in the middle of a track phase.
* voffset carries the DC sweep and the AC test after the transient.
vlevels levels 0 pwl(0 0 14n 0 14.1n 0.3 24n 0.3 24.1n -0.3 34n -0.3 34.1n 0.4 44n 0.4 44.1n -0.4
+ 54n -0.4 54.1n 0.45 64n 0.45 64.1n -0.45)
voffset diff levels dc 0 ac 1
vcm cm 0 0.45
einp vinp_s cm diff 0 0.5
einn vinn_s cm diff 0 -0.5
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* normal mode, the fixture's clock samples
vtransparent transparent_s 0 0
rtransparent transparent_s transparent 50

.save v(xcore.holdp) v(xcore.holdn) v(xcore.outp) v(xcore.outn) v(vdd) v(xcore.lclk) v(xcore.lclkb)
.save v(diff) v(vrefp_s) v(vrefn_s)
.save v(xcore.xbuffer.source_p) v(xcore.xbuffer.source_n)
.save @m.xcore.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbuffer.xtail_n.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xcore.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[id]
.save v(xcore.xslice1.pre_p) v(xcore.xslice1.pre_n) v(xcore.xslice4.pre_p) v(xcore.xslice4.pre_n)
.save v(xcore.xslice7.pre_p) v(xcore.xslice7.pre_n)

.options klu

.control
tran 5p 73n 0 10p

* Each level is read 0.1 ns before the latch clock rises at the end of its second hold, so
* the masters' kickback is not in the reading. The latch clock trails the fixture clock by
* the same delay every cycle, so one edge gives every read.
meas tran latch_rise_s when v(xcore.lclk)=v(xcore.lclkb) rise=2
set latch_rise = $&latch_rise_s

linearize v(diff) v(vrefp_s) v(vrefn_s) v(xcore.holdp) v(xcore.holdn) v(xcore.outp) v(xcore.outn) v(vdd) v(xcore.xbuffer.source_p) v(xcore.xbuffer.source_n) @m.xcore.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbuffer.xtail_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[id]
let hold_diff = v(xcore.holdp) - v(xcore.holdn)
let out_diff = v(xcore.outp) - v(xcore.outn)
let out_cm = (v(xcore.outp) + v(xcore.outn)) / 2
let margin_p = v(vdd) - v(xcore.xbuffer.source_p) - abs(@m.xcore.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[vdsat])
let margin_n = v(vdd) - v(xcore.xbuffer.source_n) - abs(@m.xcore.xbuffer.xtail_n.msky130_fd_pr__pfet_01v8[vdsat])
let read = vector(7)
let level = 0
while level lt 7
  let read[level] = floor(($latch_rise - 0.1e-9 + 1e-8 * level) / 5e-12 + 0.5)
  let level = level + 1
end

let output_cm_mv = 1000 * out_cm[read[0]]
let tail_ma = 1000 * abs(@m.xcore.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[id][read[0]])
let tail_vdsat_mv = 1000 * abs(@m.xcore.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[vdsat][read[0]])
let buffer_gain = (out_diff[read[1]] - out_diff[read[2]]) / (hold_diff[read[1]] - hold_diff[read[2]])
let gain_400 = (out_diff[read[3]] - out_diff[read[4]]) / (hold_diff[read[3]] - hold_diff[read[4]])
let gain_450 = (out_diff[read[5]] - out_diff[read[6]]) / (hold_diff[read[5]] - hold_diff[read[6]])
let source_gain = (out_diff[read[1]] - out_diff[read[2]]) / 0.6
let tail_margin_mv = 1000 * min(min(margin_p[read[1]], margin_n[read[1]]), min(margin_p[read[2]], margin_n[read[2]]))
let tail_margin_400_mv = 1000 * min(min(margin_p[read[3]], margin_n[read[3]]), min(margin_p[read[4]], margin_n[read[4]]))
let tail_margin_450_mv = 1000 * min(min(margin_p[read[5]], margin_n[read[5]]), min(margin_p[read[6]], margin_n[read[6]]))

* H is the T/H's held gain and G x H the gain from the source. The ladder ends are set from
* gain_ref, so gain_ratio is the converter's full scale against its nominal.
let held_gain = (hold_diff[read[1]] - hold_diff[read[2]]) / (v(diff)[read[1]] - v(diff)[read[2]])
let gain_ref = (v(vrefp_s)[0] - v(vrefn_s)[0]) / 0.4
let gain_ratio = source_gain / gain_ref

* pedestal, held value against the source, at 0 and +-300 mV
let hold_cm = (v(xcore.holdp) + v(xcore.holdn)) / 2
let pedestal_cm_0_mv = 1000 * (hold_cm[read[0]] - 0.45)
let pedestal_cm_p300_mv = 1000 * (hold_cm[read[1]] - 0.45)
let pedestal_cm_n300_mv = 1000 * (hold_cm[read[2]] - 0.45)
let pedestal_diff_0_mv = 1000 * (hold_diff[read[0]] - v(diff)[read[0]])
let pedestal_diff_p300_mv = 1000 * (hold_diff[read[1]] - v(diff)[read[1]])
let pedestal_diff_n300_mv = 1000 * (hold_diff[read[2]] - v(diff)[read[2]])

echo "gain_ratio = $&gain_ratio"
echo "held_gain = $&held_gain"
echo "gain_ref = $&gain_ref"
echo "pedestal_cm_0_mv = $&pedestal_cm_0_mv"
echo "pedestal_cm_p300_mv = $&pedestal_cm_p300_mv"
echo "pedestal_cm_n300_mv = $&pedestal_cm_n300_mv"
echo "pedestal_diff_0_mv = $&pedestal_diff_0_mv"
echo "pedestal_diff_p300_mv = $&pedestal_diff_p300_mv"
echo "pedestal_diff_n300_mv = $&pedestal_diff_n300_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_margin_400_mv = $&tail_margin_400_mv"
echo "tail_margin_450_mv = $&tail_margin_450_mv"
echo "buffer_gain = $&buffer_gain"
echo "gain_400 = $&gain_400"
echo "gain_450 = $&gain_450"
echo "source_gain = $&source_gain"
echo "output_cm_mv = $&output_cm_mv"
echo "tail_ma = $&tail_ma"
echo "tail_vdsat_mv = $&tail_vdsat_mv"

* Preamp gain at the trip points of comparators 1, 4 and 7. Each trip is found by a short
* DC sweep of the input around its nominal threshold, taken with the clocks at their starting
* levels (T/H tracking, master latches holding with their input pairs off), and the gain by
* an AC run with the input at that trip.
dc voffset -0.35 -0.25 0.01
let pre_diff = v(xcore.xslice1.pre_p) - v(xcore.xslice1.pre_n)
meas dc trip_c1_v when pre_diff=0
meas dc preamp_cm_c1_v find v(xcore.xslice1.pre_p) when pre_diff=0
set trip = $&trip_c1_v
alter voffset dc = $trip
ac lin 1 1meg 1meg
let preamp_gain_c1 = mag(v(xcore.xslice1.pre_p) - v(xcore.xslice1.pre_n)) / mag(v(xcore.outp) - v(xcore.outn))
echo "preamp_gain_c1 = $&preamp_gain_c1"

dc voffset -0.05 0.05 0.01
let pre_diff = v(xcore.xslice4.pre_p) - v(xcore.xslice4.pre_n)
meas dc trip_c4_v when pre_diff=0
meas dc preamp_cm_c4_v find v(xcore.xslice4.pre_p) when pre_diff=0
set trip = $&trip_c4_v
alter voffset dc = $trip
ac lin 1 1meg 1meg
let preamp_gain_c4 = mag(v(xcore.xslice4.pre_p) - v(xcore.xslice4.pre_n)) / mag(v(xcore.outp) - v(xcore.outn))
echo "preamp_gain_c4 = $&preamp_gain_c4"

dc voffset 0.25 0.35 0.01
let pre_diff = v(xcore.xslice7.pre_p) - v(xcore.xslice7.pre_n)
meas dc trip_c7_v when pre_diff=0
meas dc preamp_cm_c7_v find v(xcore.xslice7.pre_p) when pre_diff=0
set trip = $&trip_c7_v
alter voffset dc = $trip
ac lin 1 1meg 1meg
let preamp_gain_c7 = mag(v(xcore.xslice7.pre_p) - v(xcore.xslice7.pre_n)) / mag(v(xcore.outp) - v(xcore.outn))
echo "preamp_gain_c7 = $&preamp_gain_c7"
.endc
.end
