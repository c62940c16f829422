Trim taps of comparator 4 at every code and the tap tree time constant of comparator 7 at code 7

.param gain_buffer = 0.85
.param full_scale = {0.4*gain_buffer}

vsupply vdd 0 {vdd}

* Bias master diode
ibias 0 nbias 100u
rbias nbias 0 1meg
xmaster1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Clock held low, so the master latches track
vclkp clkp_source 0 0
vclkn clkn_source 0 {vdd}
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50
xclock clkp clkn nbias lclk lclkb clk_th clk_digital vdd 0 clock_buffer
xth_load_n th_load clk_th 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_load_p th_load clk_th vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdig_load_n dig_load clk_digital 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdig_load_p dig_load clk_digital vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Main ladder stand-in, with the small-signal drive on its top
vrefp refp_source 0 dc {0.4+0.5*full_scale} ac 1
vrefn refn_source 0 {0.4-0.5*full_scale}
rrefp refp_source tap8 10
rrefn refn_source tap0 10
xseg0 tap0 tap1 0 sky130_fd_pr__res_high_po w=8 l=1.77
xseg1 tap1 tap2 0 sky130_fd_pr__res_high_po w=8 l=1.77
xseg2 tap2 tap3 0 sky130_fd_pr__res_high_po w=8 l=1.77
xseg3 tap3 tap4 0 sky130_fd_pr__res_high_po w=8 l=1.77
xseg4 tap4 tap5 0 sky130_fd_pr__res_high_po w=8 l=1.77
xseg5 tap5 tap6 0 sky130_fd_pr__res_high_po w=8 l=1.77
xseg6 tap6 tap7 0 sky130_fd_pr__res_high_po w=8 l=1.77
xseg7 tap7 tap8 0 sky130_fd_pr__res_high_po w=8 l=1.77

* Input held at a chosen difference around 0.40 V, behind 300 ohm
vcm cm 0 0.4
vdiff diff 0 0
bvip vip_source 0 v = v(cm) + 0.5*v(diff)
bvin vin_source 0 v = v(cm) - 0.5*v(diff)
rvip vip_source vip 300
rvin vin_source vin 300
cvip vip 0 200f
cvin vin 0 200f

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vhigh high 0 {vdd}

xcomp4 vip vin tap3 tap5 tap4 trim0 trim1 trim2 lclk lclkb nbias therm4 vdd 0 comparator_slice
xcomp7 vip vin tap6 tap8 tap1 high high high lclk lclkb nbias therm7 vdd 0 comparator_slice
ctherm4 therm4 0 30f
ctherm7 therm7 0 30f

.control
save v(vdd) v(xcomp4.refp) v(xcomp7.refp) v(tap3) v(tap4) v(tap5) v(tap8) v(tap1) v(xcomp7.pre_p) v(xcomp7.pre_n)

* Comparator 4 at every code
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let level0 = bit0*$supply
  let level1 = bit1*$supply
  let level2 = bit2*$supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  op
  let tap_mv = (v(xcomp4.refp) - v(tap4))*1000
  let span_mv = (v(tap5) - v(tap3))*1000
  echo "refp_code$code = $&tap_mv"
  set refp$code = "$&tap_mv"
  set span = "$&span_mv"
end
let refp_mv = vector(8)
let refp_mv[0] = $refp0
let refp_mv[1] = $refp1
let refp_mv[2] = $refp2
let refp_mv[3] = $refp3
let refp_mv[4] = $refp4
let refp_mv[5] = $refp5
let refp_mv[6] = $refp6
let refp_mv[7] = $refp7
let span_mv = $span
let steps = refp_mv[1,7] - refp_mv[0,6]
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let step_input_min_mv = step_min_mv/0.85
let step_input_max_mv = step_max_mv/0.85
let step_fraction = mean(steps)/span_mv
let code4_offset_mv = refp_mv[4]
print span_mv step_min_mv step_max_mv step_input_min_mv step_input_max_mv step_fraction code4_offset_mv

* Comparator 7 at code 7: preamp balanced at its reference, drive on the ladder top
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
op
let balance = v(xcomp7.refp) - v(tap1)
set balance = "$&balance"
alter vdiff dc = $balance
op
let refp7_top_mv = v(xcomp7.refp)*1000
let preamp7_mv = (v(xcomp7.pre_p) - v(xcomp7.pre_n))*1000
print refp7_top_mv preamp7_mv
ac dec 40 10meg 100g
let response = mag(v(xcomp7.refp)/v(tap8))
let response = response/response[0]
meas ac corner when response=0.7071 fall=1
let tree_tau_ps = 1e12/(2*pi*corner)
print tree_tau_ps
.endc

.end
