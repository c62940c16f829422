Seven comparator slices and the clock buffer, decisions at 3 mV past the trip after full scale

.param gain_buffer = 0.85
.param full_scale = {0.4*gain_buffer}
.param overdrive = 0.003
* A 1 Gohm shunt on every node keeps the DC sweeps out of gmin stepping, which with the
* latches in the circuit can return points that do not satisfy KCL.
.option klu rshunt=1e9

* Supplies, slice 4 and the clock buffer on their own sources
vsupply vdd 0 {vdd}
vsupply_slice4 vdd_slice4 0 {vdd}
vsupply_clock vdd_clock 0 {vdd}

* Bias master diode
ibias 0 nbias 100u
rbias nbias 0 1meg
xmaster1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Clocks, 200 MHz, rising at 2.5 + 5n ns and falling at 5n ns
vclkp clkp_source 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
vclkn clkn_source 0 pulse({vdd} 0 2.45n 100p 100p 2.4n 5n)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

xclock clkp clkn nbias lclk lclkb clk_th clk_digital vdd_clock 0 clock_buffer

* T/H gate driver and back-end stand-ins
xth_load_n th_load clk_th 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xth_load_p th_load clk_th vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdig_load_n dig_load clk_digital 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdig_load_p dig_load clk_digital vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Main ladder stand-in, 8 x 125 ohm between 0.40 +- 0.2 G
vrefp refp_source 0 {0.4+0.5*full_scale}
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

* Signal common mode
* The buffer output sits up to 80 mV off the ladder's 0.40 V. We place it high at ss_hot,
* low at ff_cold and 40 mV high at ss_cold (the resistor corner), and sweep both signs below.
vcm_extra cm_extra 0 0
bcm cm 0 v = 0.4 + v(cm_extra) + (temper > 50 ? 0.08 : ({vdd} > 1.85 ? -0.08 : (temper < 0 ? 0.04 : 0)))

* Differential input: sweep source, pattern and trip offsets
* Window n holds from the sampling instant 5n ns, is decided by the master on the rising edge at
* 5n + 2.5 ns and is read at the next falling edge of clk_digital, near 5n + 5 ns. The preamp
* gets only the 2.5 ns hold phase to recover from the full-scale window before it.
vsweep sweep 0 dc 0 ac 1
vpattern pattern 0 pwl(0 0 4.95n 0 5.05n {-full_scale} 9.95n {-full_scale} 10.05n {overdrive}
+ 14.95n {overdrive} 15.05n {full_scale} 19.95n {full_scale} 20.05n {-overdrive}
+ 24.95n {-overdrive} 25.05n {-full_scale} 29.95n {-full_scale} 30.05n {overdrive}
+ 34.95n {overdrive} 35.05n {full_scale} 39.95n {full_scale} 40.05n {-overdrive}
+ 44.95n {-overdrive} 45.05n {-full_scale} 49.95n {-full_scale} 50.05n {overdrive}
+ 54.95n {overdrive} 55.05n {full_scale} 59.95n {full_scale} 60.05n {-overdrive})
vwindow1 window1 0 pwl(0 0 9.95n 0 10.05n 1 14.95n 1 15.05n 0 19.95n 0 20.05n 1 24.95n 1 25.05n 0)
vwindow4 window4 0 pwl(0 0 29.95n 0 30.05n 1 34.95n 1 35.05n 0 39.95n 0 40.05n 1 44.95n 1 45.05n 0)
vwindow7 window7 0 pwl(0 0 49.95n 0 50.05n 1 54.95n 1 55.05n 0 59.95n 0 60.05n 1)
vtrip1 trip1 0 -0.2773
vtrip4 trip4 0 0.0032
vtrip7 trip7 0 0.2773
bdiff diff 0 v = v(sweep) + v(pattern) + v(window1)*v(trip1) + v(window4)*v(trip4) + v(window7)*v(trip7)
bvip vip_source 0 v = v(cm) + 0.5*v(diff)
bvin vin_source 0 v = v(cm) - 0.5*v(diff)
rvip vip_source vip 300
rvin vin_source vin 300
* buffer drains and wire
cvip vip 0 200f
cvin vin 0 200f

* Trim codes: comparator 1 at 0, 4 at 4, 7 at 7, the others at the default 4
vhigh high 0 {vdd}
vlow low 0 0

xcomp1 vip vin tap0 tap2 tap7 low low low lclk lclkb nbias therm1 vdd 0 comparator_slice
xcomp2 vip vin tap1 tap3 tap6 low low high lclk lclkb nbias therm2 vdd 0 comparator_slice
xcomp3 vip vin tap2 tap4 tap5 low low high lclk lclkb nbias therm3 vdd 0 comparator_slice
xcomp4 vip vin tap3 tap5 tap4 low low high lclk lclkb nbias therm4 vdd_slice4 0 comparator_slice
xcomp5 vip vin tap4 tap6 tap3 low low high lclk lclkb nbias therm5 vdd 0 comparator_slice
xcomp6 vip vin tap5 tap7 tap2 low low high lclk lclkb nbias therm6 vdd 0 comparator_slice
xcomp7 vip vin tap6 tap8 tap1 high high high lclk lclkb nbias therm7 vdd 0 comparator_slice

* Back-end inputs and therm wires
ctherm1 therm1 0 30f
ctherm2 therm2 0 30f
ctherm3 therm3 0 30f
ctherm4 therm4 0 30f
ctherm5 therm5 0 30f
ctherm6 therm6 0 30f
ctherm7 therm7 0 30f

.control
save v(vip) v(vin) v(vdd) v(cm) v(tap1) v(tap4) v(tap7) v(clkp) v(lclk) v(lclkb) v(clk_th) v(clk_digital)
save v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
save v(xcomp1.pre_p) v(xcomp1.pre_n) v(xcomp4.pre_p) v(xcomp4.pre_n) v(xcomp7.pre_p) v(xcomp7.pre_n)
save v(xcomp4.master_p) v(xcomp4.master_n) v(xcomp7.source_a) v(xcomp1.refp) v(xcomp4.refp) v(xcomp7.refp)
save i(vsupply_slice4) i(vsupply_clock)

* Trip points and preamp gain, from three-point sweeps around each threshold
* Each sweep is centred on the nominal threshold, then again on the trip it finds. The first pass
* is at the bench common mode and sets the trips; the other two put the signal 80 mV above and
* below the ladder common mode.
op
let cm_shift_mv = (v(cm) - 0.4)*1000
print cm_shift_mv
let extra_up = 0.08 - cm_shift_mv/1000
let extra_down = -0.08 - cm_shift_mv/1000
set extra_up = "$&extra_up"
set extra_down = "$&extra_down"
let low1 = v(xcomp1.refp) - v(tap7) - 0.004
let low4 = v(xcomp4.refp) - v(tap4) - 0.004
let low7 = v(xcomp7.refp) - v(tap1) - 0.004
let high1 = low1 + 0.0085
let high4 = low4 + 0.0085
let high7 = low7 + 0.0085
set low1 = "$&low1"
set low4 = "$&low4"
set low7 = "$&low7"
set high1 = "$&high1"
set high4 = "$&high4"
set high7 = "$&high7"
set worst_cm80 = 100
set worst_residual = 0
foreach extra 0 $extra_up $extra_down
  alter vcm_extra dc = $extra

  dc vsweep $low1 $high1 0.004
  let pre = v(xcomp1.pre_p) - v(xcomp1.pre_n)
  let gain = (pre[2] - pre[0])/0.008
  let trip = $low1 + 0.004 - pre[1]/gain
  let low = trip - 0.004
  let high = trip + 0.0045
  set low = "$&low"
  set high = "$&high"
  dc vsweep $low $high 0.004
  let pre = v(xcomp1.pre_p) - v(xcomp1.pre_n)
  let gain = (pre[2] - pre[0])/0.008
  let trip = $low + 0.004 - pre[1]/gain
  let residual = abs(pre[1]/gain)*1000
  if residual > $worst_residual
    set worst_residual = "$&residual"
  end
  if $extra = 0
    set trip1 = "$&trip"
    set gain1 = "$&gain"
  else
    if gain < $worst_cm80
      set worst_cm80 = "$&gain"
    end
  end

  dc vsweep $low4 $high4 0.004
  let pre = v(xcomp4.pre_p) - v(xcomp4.pre_n)
  let gain = (pre[2] - pre[0])/0.008
  let trip = $low4 + 0.004 - pre[1]/gain
  let low = trip - 0.004
  let high = trip + 0.0045
  set low = "$&low"
  set high = "$&high"
  dc vsweep $low $high 0.004
  let pre = v(xcomp4.pre_p) - v(xcomp4.pre_n)
  let gain = (pre[2] - pre[0])/0.008
  let trip = $low + 0.004 - pre[1]/gain
  let residual = abs(pre[1]/gain)*1000
  if residual > $worst_residual
    set worst_residual = "$&residual"
  end
  if $extra = 0
    set trip4 = "$&trip"
    set gain4 = "$&gain"
    let cm = v(xcomp4.pre_p)[1]*1000
    set preamp_cm = "$&cm"
  else
    if gain < $worst_cm80
      set worst_cm80 = "$&gain"
    end
  end

  dc vsweep $low7 $high7 0.004
  let pre = v(xcomp7.pre_p) - v(xcomp7.pre_n)
  let gain = (pre[2] - pre[0])/0.008
  let trip = $low7 + 0.004 - pre[1]/gain
  let low = trip - 0.004
  let high = trip + 0.0045
  set low = "$&low"
  set high = "$&high"
  dc vsweep $low $high 0.004
  let pre = v(xcomp7.pre_p) - v(xcomp7.pre_n)
  let gain = (pre[2] - pre[0])/0.008
  let trip = $low + 0.004 - pre[1]/gain
  let residual = abs(pre[1]/gain)*1000
  if residual > $worst_residual
    set worst_residual = "$&residual"
  end
  if $extra = 0
    set trip7 = "$&trip"
    set gain7 = "$&gain"
    let headroom = (v(vdd)[1] - v(xcomp7.source_a)[1])*1000
    set tail_vsd = "$&headroom"
  else
    if gain < $worst_cm80
      set worst_cm80 = "$&gain"
    end
  end
end
alter vcm_extra dc = 0
let trip_c1_mv = $trip1*1000
let trip_c4_mv = $trip4*1000
let trip_c7_mv = $trip7*1000
let preamp_gain_c1 = $gain1
let preamp_gain_c4 = $gain4
let preamp_gain_c7 = $gain7
let preamp_gain_cm80_min = $worst_cm80
let preamp_cm_mv = $preamp_cm
let tail_vsd_c7_mv = $tail_vsd
let trip_residual_mv = $worst_residual
print trip_c1_mv trip_c4_mv trip_c7_mv
print preamp_gain_c1 preamp_gain_c4 preamp_gain_c7 preamp_gain_cm80_min preamp_cm_mv tail_vsd_c7_mv trip_residual_mv

* Preamp bandwidth at each trip, against the signal at the slice pins
alter vsweep dc = $trip1
ac dec 40 10meg 10g
let response = mag((v(xcomp1.pre_p) - v(xcomp1.pre_n))/(v(vip) - v(vin)))
let response = response/response[0]
meas ac bandwidth when response=0.7071 fall=1
let preamp_bw_c1_mhz = bandwidth/1e6
print preamp_bw_c1_mhz
alter vsweep dc = $trip4
ac dec 40 10meg 10g
let response = mag((v(xcomp4.pre_p) - v(xcomp4.pre_n))/(v(vip) - v(vin)))
let response = response/response[0]
meas ac bandwidth when response=0.7071 fall=1
let preamp_bw_c4_mhz = bandwidth/1e6
print preamp_bw_c4_mhz
alter vsweep dc = $trip7
ac dec 40 10meg 10g
let response = mag((v(xcomp7.pre_p) - v(xcomp7.pre_n))/(v(vip) - v(vin)))
let response = response/response[0]
meas ac bandwidth when response=0.7071 fall=1
let preamp_bw_c7_mhz = bandwidth/1e6
print preamp_bw_c7_mhz

* Decisions at 3 mV past each trip, after an opposite full-scale decision
alter vsweep dc = 0
alter vtrip1 dc = $trip1
alter vtrip4 dc = $trip4
alter vtrip7 dc = $trip7
tran 10p 66n

let half = v(vdd)[0]/2
let wrong = 0
let n = 1
while n < 13
  let sample_fall = n + 1
  meas tran tsample when v(clk_digital)=half fall=$&sample_fall
  let window = n
  let k = 1
  while k < 8
    if k = 1
      meas tran level find v(therm1) at=$&tsample
    end
    if k = 2
      meas tran level find v(therm2) at=$&tsample
    end
    if k = 3
      meas tran level find v(therm3) at=$&tsample
    end
    if k = 4
      meas tran level find v(therm4) at=$&tsample
    end
    if k = 5
      meas tran level find v(therm5) at=$&tsample
    end
    if k = 6
      meas tran level find v(therm6) at=$&tsample
    end
    if k = 7
      meas tran level find v(therm7) at=$&tsample
    end
    let phase = window - 4*floor((window - 1)/4)
    let target = floor((window - 1)/4)
    let under_test = 1 + 3*target
    let want = 0
    if phase = 3
      let want = 1
    end
    if phase = 2
      if k <= under_test
        let want = 1
      end
    end
    if phase = 4
      if k < under_test
        let want = 1
      end
    end
    let got = 0
    if level > half
      let got = 1
    end
    if abs(level - half) < 0.3*half
      let got = 2
    end
    if got ne want
      let wrong = wrong + 1
      echo "wrong: window $&n comparator $&k level $&level"
    end
    let k = k + 1
  end
  let n = n + 1
end
let wrong_decisions = wrong
print wrong_decisions

* Regeneration of master 4 at +3 mV (window 6) and -3 mV (window 8), from 100 to 300 mV
let master4 = v(xcomp4.master_p) - v(xcomp4.master_n)
meas tran edge_up when v(lclk)=v(lclkb) rise=7
meas tran edge_down when v(lclk)=v(lclkb) rise=9
meas tran master_up find master4 at=edge_up
meas tran master_down find master4 at=edge_down
meas tran up_low when master4=0.1 td=$&edge_up rise=1
meas tran up_high when master4=0.3 td=$&edge_up rise=1
meas tran down_low when master4=-0.1 td=$&edge_down fall=1
meas tran down_high when master4=-0.3 td=$&edge_down fall=1
let tau_up = (up_high - up_low)/ln(3)
let tau_down = (down_high - down_low)/ln(3)
let regen_tau_ps = tau_up*1e12
if tau_down > tau_up
  let regen_tau_ps = tau_down*1e12
end
let regen_10_300_ps = regen_tau_ps*ln(30)
let master_at_edge_up_mv = master_up*1000
let master_at_edge_down_mv = master_down*1000
print regen_tau_ps regen_10_300_ps master_at_edge_up_mv master_at_edge_down_mv

* Memory on refp
* Each comparator is read just before its two decisions, one after -FS and one after +FS. The
* shift common to both is the latch clock's own kick, which moves the trip and is no memory, so
* the memory is half their difference.
let memory_max = 0
let kick_max = 0
let refp_1 = v(xcomp1.refp)
let refp_4 = v(xcomp4.refp)
let refp_7 = v(xcomp7.refp)
foreach slice 1 4 7
  let first_edge = 3
  if $slice = 4
    let first_edge = 7
  end
  if $slice = 7
    let first_edge = 11
  end
  let second_edge = first_edge + 2
  meas tran edge_after_low when v(lclk)=v(lclkb) rise=$&first_edge
  meas tran edge_after_high when v(lclk)=v(lclkb) rise=$&second_edge
  let before_first = edge_after_low - 20p
  let before_second = edge_after_high - 20p
  meas tran refp_static find refp_$slice at=1n
  meas tran refp_after_low find refp_$slice at=$&before_first
  meas tran refp_after_high find refp_$slice at=$&before_second
  let memory = abs(refp_after_low - refp_after_high)/2
  let kick = abs((refp_after_low + refp_after_high)/2 - refp_static)
  if memory > memory_max
    let memory_max = memory
  end
  if kick > kick_max
    let kick_max = kick
  end
end
let refp_memory_max_mv = memory_max*1000
let refp_clock_kick_max_mv = kick_max*1000
print refp_memory_max_mv refp_clock_kick_max_mv

* Clock timing, cycle at 22.5 ns
meas tran latch_rise when v(lclk)=v(lclkb) rise=5
meas tran th_rise when v(clk_th)=half rise=5
meas tran clkp_rise when v(clkp)=half rise=5
let th_after_latch_ps = (th_rise - latch_rise)*1e12
let latch_after_clkp_ps = (latch_rise - clkp_rise)*1e12
meas tran lclk_high max v(lclk) from=20n to=30n
meas tran lclk_low min v(lclk) from=20n to=30n
print th_after_latch_ps latch_after_clkp_ps lclk_high lclk_low

* Supply currents over one period
meas tran slice_supply avg i(vsupply_slice4) from=40n to=50n
meas tran clock_supply avg i(vsupply_clock) from=40n to=50n
let slice_current_ma = -slice_supply*1000
let clock_buffer_current_ma = -clock_supply*1000
print slice_current_ma clock_buffer_current_ma
.endc

.end
