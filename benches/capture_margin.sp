Lestrel time from a comparator's therm edge to the back end's capturing edge of clk_digital

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice
vtransparent transparent 0 0

* input alternating -350 and +350 mV, each level from a rising edge of clkp (track) on, so every
* comparator toggles each clock and comparators 1 and 7 see only 50 mV past their trips
vinp_source vinp_s 0 pulse(0.275 0.625 2.45n 100p 100p {period - 100p} {2*period})
vinn_source vinn_s 0 pulse(0.625 0.275 2.45n 100p 100p {period - 100p} {2*period})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

.options klu trtol=1
.save v(therm0) v(therm3) v(therm6) v(clk_digital) v(vdd)
.tran 20p {16*period} 0 20p

.control
run
let half = v(vdd)[0] / 2
let worst = 1
let edge = 2
while edge <= 6
  meas tran therm_up when v(therm6)=$&half rise=$&edge
  meas tran clock_up when v(clk_digital)=$&half fall=1 from=$&therm_up
  let worst = min(worst, clock_up - therm_up)
  meas tran therm_down when v(therm6)=$&half fall=$&edge
  meas tran clock_down when v(clk_digital)=$&half fall=1 from=$&therm_down
  let worst = min(worst, clock_down - therm_down)
  meas tran mid_up when v(therm3)=$&half rise=$&edge
  meas tran mid_clock when v(clk_digital)=$&half fall=1 from=$&mid_up
  let worst = min(worst, mid_clock - mid_up)
  meas tran low_down when v(therm0)=$&half fall=$&edge
  meas tran low_clock when v(clk_digital)=$&half fall=1 from=$&low_down
  let worst = min(worst, low_clock - low_down)
  let edge = edge + 1
end
let capture_margin_ns = worst * 1e9
print capture_margin_ns
.endc
