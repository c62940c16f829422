Comparator slice alone: preamp gain at its trip as comparators 1, 4 and 7, signal common mode up to 80 mV off the references

vsupply vdd 0 {vdd}

* Bias master diode, as in the converter
ibias 0 nbias 100u
rbias nbias 0 1meg
xmaster1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Latch clocks held with the master tracking, at the clock buffer's low-CM levels
vlclk lclk_source 0 0.25
vlclkb lclkb_source 0 0.85
rlclk lclk_source lclk 50
rlclkb lclkb_source lclkb 50

* Main ladder taps for the slice under test, behind 10 ohm; set per comparator below
vtap_lo tap_lo_source 0 0.4
vtap_hi tap_hi_source 0 0.4
vrefn refn_source 0 0.4
rtap_lo tap_lo_source tap_lo 10
rtap_hi tap_hi_source tap_hi 10
rrefn refn_source refn 10

* Trim pins, code set per comparator below
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* Input around the ladder common mode plus an offset, behind 300 ohm and the buffer's drains
vcm cm 0 0.4
vdiff diff 0 0 ac 1
bvip vip_source 0 v = v(cm) + 0.5*v(diff)
bvin vin_source 0 v = v(cm) - 0.5*v(diff)
rvip vip_source vip 300
rvin vin_source vin 300
cvip vip 0 200f
cvin vin 0 200f

xslice vip vin tap_lo tap_hi refn trim0 trim1 trim2 lclk lclkb nbias therm vdd 0 comparator_slice
ctherm therm 0 30f

.control
save v(vip) v(vin) v(xslice.pre_p) v(xslice.pre_n) v(vdd)
* ladder taps at 0.40 V +- 0.2 G, G = 0.85
let tap_step = 0.4*0.85/8
let tap_base = 0.4 - 4*tap_step
op
let supply = v(vdd)
set supply = "$&supply"
set worst = 100
set worst_name = none
set worst_far = 100

* comparator k: taps k-1 and k+1 around its refp, refn on tap 8-k; codes 0, 4 and 7
foreach slice 1 4 7
  let code = 0
  if $slice = 4
    let code = 4
  end
  if $slice = 7
    let code = 7
  end
  let low = tap_base + ($slice - 1)*tap_step
  let high = tap_base + ($slice + 1)*tap_step
  let reference = tap_base + (8 - $slice)*tap_step
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let level0 = bit0*$supply
  let level1 = bit1*$supply
  let level2 = bit2*$supply
  alter vtap_lo dc = $&low
  alter vtap_hi dc = $&high
  alter vrefn dc = $&reference
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  let nominal = (low + high)/2 - reference
  let start = nominal - 0.04
  let stop = nominal + 0.04
  set start = "$&start"
  set stop = "$&stop"
  * the buffer holds its output within 30 mV of the ladder at every corner; 80 mV is the budget
  foreach shift -0.08 -0.03 0 0.03 0.08
    let level = 0.4 + $shift
    alter vcm dc = $&level
    dc vdiff $start $stop 0.002
    let pre_diff = v(xslice.pre_p) - v(xslice.pre_n)
    meas dc trip_v when pre_diff=0
    set trip = "$&trip_v"
    alter vdiff dc = $trip
    ac lin 1 1meg 1meg
    let gain = mag(v(xslice.pre_p) - v(xslice.pre_n))/mag(v(vip) - v(vin))
    let gain_value = real(gain)
    if abs($shift) < 0.05
      if gain_value < $worst
        set worst = "$&gain_value"
        set worst_name = "c$slice cm$shift"
      end
    end
    if gain_value < $worst_far
      set worst_far = "$&gain_value"
    end
    echo "gain c$slice cm$shift: $&gain_value at trip $trip V"
    alter vdiff dc = 0
  end
end
echo "lowest gain at $worst_name"

* Bandwidth as comparator 4 at its trip, against the signal at the slice pins
let low = tap_base + 3*tap_step
let high = tap_base + 5*tap_step
let reference = tap_base + 4*tap_step
alter vtap_lo dc = $&low
alter vtap_hi dc = $&high
alter vrefn dc = $&reference
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $supply
alter vcm dc = 0.4
dc vdiff -0.02 0.02 0.002
let pre_diff = v(xslice.pre_p) - v(xslice.pre_n)
meas dc trip_v when pre_diff=0
set trip = "$&trip_v"
alter vdiff dc = $trip
ac dec 40 10meg 10g
let response = mag((v(xslice.pre_p) - v(xslice.pre_n))/(v(vip) - v(vin)))
let response = response/response[0]
meas ac bandwidth when response=0.7071 fall=1
let preamp_bw_mhz = bandwidth/1e6
print preamp_bw_mhz
let preamp_gain_min = $worst
let preamp_gain_cm80_min = $worst_far
print preamp_gain_min preamp_gain_cm80_min
.endc

.end
