Lestrel front end, held level after quiet samples against the same level after alternating full scale

.include $ROOT/benches/slice_standin.spice
.param period = 5n

* supplies, bias and clocks as the converter fixture gives them
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_bench 0 {vdd}
ibias_source 0 nbias 100u
ribias nbias 0 1meg
xmaster1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vclkp_source clkp_s 0 pulse({vdd} 0 {period - 50p} 100p 100p {period/2 - 100p} {period})
rclkp clkp_s clkp 50
vclkn_source clkn_s 0 pulse(0 {vdd} {period - 50p} 100p 100p {period/2 - 100p} {period})
rclkn clkn_s clkn 50
xclock clkp clkn nbias lclk lclkb clk_th clk_digital vdd vss clock_buffer

* latch clock load, the fourteen clock devices of the seven slices on each line
vlatch_tail latch_tail 0 1.35
xlclk_load latch_tail lclk latch_tail latch_tail sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=8.12 pd=64.12 ps=64.12
xlclkb_load latch_tail lclkb latch_tail latch_tail sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=8.12 pd=64.12 ps=64.12
cclk_digital clk_digital 0 60f

* Sample k is set in the track phase before the falling clock edge at k periods. Copy a sees
* quiet samples (0 V), copy b alternating +-400 mV (+400 on odd samples). Both get +300 mV at
* sample 61 and -300 mV at sample 63. Copy b keeps alternating at sample 62.
valternate alternate 0 pulse(-0.4 0.4 2.55n 100p 100p 4.9n 10n)
vtest test 0 pwl(0 0 302.55n 0 302.65n 0.3 307.55n 0.3 307.65n 0 312.55n 0 312.65n -0.3 317.55n -0.3 317.65n 0)
vwindow window 0 pwl(0 1 302.55n 1 302.65n 0 307.55n 0 307.65n 1 312.55n 1 312.65n 0 317.55n 0 317.65n 1)
bdiff_b diff_b 0 v = v(alternate) * v(window) + v(test)
vcm cm 0 0.45
einp_a inp_a_s cm test 0 0.5
einn_a inn_a_s cm test 0 -0.5
einp_b inp_b_s cm diff_b 0 0.5
einn_b inn_b_s cm diff_b 0 -0.5
rinp_a inp_a_s inp_a 500
rinn_a inn_a_s inn_a 500
rinp_b inp_b_s inp_b 500
rinn_b inn_b_s inn_b 500

* two front ends on the same clock, each into its stand-in slices
vtransparent transparent 0 0
xtrack_a inp_a inn_a holdp_a holdn_a clk_th transparent vdd vss track_hold
xbuffer_a holdp_a holdn_a outp_a outn_a nbias vdd vss input_buffer
xload_ap outp_a vdd_bench vss slice_standin
xload_an outn_a vdd_bench vss slice_standin
coutp_a outp_a 0 60f
coutn_a outn_a 0 60f
xtrack_b inp_b inn_b holdp_b holdn_b clk_th transparent vdd vss track_hold
xbuffer_b holdp_b holdn_b outp_b outn_b nbias vdd vss input_buffer
xload_bp outp_b vdd_bench vss slice_standin
xload_bn outn_b vdd_bench vss slice_standin
coutp_b outp_b 0 60f
coutn_b outn_b 0 60f

.options klu
.save v(lclk) v(lclkb) v(outp_a) v(outn_a) v(outp_b) v(outn_b)
.save v(holdp_a) v(holdn_a) v(holdp_b) v(holdn_b) v(xbuffer_a.pbias) v(xbuffer_b.pbias) v(xbuffer_a.source_p) v(xbuffer_b.source_p)
.save @m.xbuffer_a.xtail_p.msky130_fd_pr__pfet_01v8[id] @m.xbuffer_b.xtail_p.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuffer_a.xtail_n.msky130_fd_pr__pfet_01v8[id] @m.xbuffer_b.xtail_n.msky130_fd_pr__pfet_01v8[id]

.control
tran 5p 320n 0 20p

* each level is read 0.1 ns before the latch clock rises in its own hold
meas tran latch_61 when v(lclk)=v(lclkb) rise=1 td=305n
meas tran latch_63 when v(lclk)=v(lclkb) rise=1 td=315n
let read_61 = latch_61 - 0.1e-9
let read_63 = latch_63 - 0.1e-9
let out_a = v(outp_a) - v(outn_a)
let out_b = v(outp_b) - v(outn_b)
let tail_a = @m.xbuffer_a.xtail_p.msky130_fd_pr__pfet_01v8[id] + @m.xbuffer_a.xtail_n.msky130_fd_pr__pfet_01v8[id]
let tail_b = @m.xbuffer_b.xtail_p.msky130_fd_pr__pfet_01v8[id] + @m.xbuffer_b.xtail_n.msky130_fd_pr__pfet_01v8[id]
meas tran out_a61 find out_a at=$&read_61
meas tran out_b61 find out_b at=$&read_61
meas tran out_a63 find out_a at=$&read_63
meas tran out_b63 find out_b at=$&read_63
meas tran tail_a61 find tail_a at=$&read_61
let hold_a = v(holdp_a) - v(holdn_a)
let hold_b = v(holdp_b) - v(holdn_b)
meas tran hold_a61 find hold_a at=$&read_61
meas tran hold_b61 find hold_b at=$&read_61
meas tran pbias_a61 find v(xbuffer_a.pbias) at=$&read_61
meas tran pbias_b61 find v(xbuffer_b.pbias) at=$&read_61
meas tran source_a61 find v(xbuffer_a.source_p) at=$&read_61
meas tran source_b61 find v(xbuffer_b.source_p) at=$&read_61
meas tran tail_b61 find tail_b at=$&read_61

* Differences are referred to the input by the quiet copy's gain from the source
let source_gain = (out_a61 - out_a63) / 0.6
let memory_pos_mv = 1000 * (out_b61 - out_a61) / source_gain
let memory_neg_mv = 1000 * (out_b63 - out_a63) / source_gain
let memory_mv = max(abs(memory_pos_mv), abs(memory_neg_mv))
let tail_shift_pct = 100 * (tail_b61 / tail_a61 - 1)
echo "memory_mv = $&memory_mv"
echo "memory_pos_mv = $&memory_pos_mv"
echo "memory_neg_mv = $&memory_neg_mv"
echo "tail_shift_pct = $&tail_shift_pct"
echo "memory_source_gain = $&source_gain"
.endc
.end
