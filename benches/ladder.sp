Lestrel reference ladder with the seven slices' sub-ladders

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice

* inputs at the common mode, every trim at code 4
vinp_source vinp_s 0 0.45
vinn_source vinn_s 0 0.45
rinp vinp_s vinp 500
rinn vinn_s vinn 500
vtransparent transparent 0 {vdd}
vhigh trim_high 0 {vdd}
vlow trim_low 0 0
rt2 trim_high trim2 50
rt5 trim_high trim5 50
rt8 trim_high trim8 50
rt11 trim_high trim11 50
rt14 trim_high trim14 50
rt17 trim_high trim17 50
rt20 trim_high trim20 50
rt0 trim_low trim0 50
rt1 trim_low trim1 50
rt3 trim_low trim3 50
rt4 trim_low trim4 50
rt6 trim_low trim6 50
rt7 trim_low trim7 50
rt9 trim_low trim9 50
rt10 trim_low trim10 50
rt12 trim_low trim12 50
rt13 trim_low trim13 50
rt15 trim_low trim15 50
rt16 trim_low trim16 50
rt18 trim_low trim18 50
rt19 trim_low trim19 50

.control
op
* every segment against an eighth of the span, in percent
let span = v(vrefp) - v(vrefn)
let taps = vector(9)
let taps[0] = v(vrefn)
let taps[1] = v(xcore.tap1)
let taps[2] = v(xcore.tap2)
let taps[3] = v(xcore.tap3)
let taps[4] = v(xcore.tap4)
let taps[5] = v(xcore.tap5)
let taps[6] = v(xcore.tap6)
let taps[7] = v(xcore.tap7)
let taps[8] = v(vrefp)
let worst = 0
let index = 0
repeat 8
  let segment = taps[index + 1] - taps[index]
  let error = abs(segment / (span / 8) - 1) * 100
  if error gt worst
    let worst = error
  end
  let index = index + 1
end
let segment_error_pct = worst
let ladder_ua = abs(i(vrefp_source)) * 1e6
let tap4_mv = (v(xcore.tap4) - 0.40) * 1e3
print segment_error_pct
print ladder_ua
print tap4_mv
print taps
.endc
.end
