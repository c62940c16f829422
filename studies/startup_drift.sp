Lestrel start-up drift: the held buffer output and the tail bias from the operating point on

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice
vtransparent transparent 0 0

* levels alternating -300 and +300 mV from each rising clock edge on, as an interleaved search
* of the outer comparators sees them
vinp_source vinp_s 0 pulse(0.30 0.60 2.45n 100p 100p {period - 100p} {2*period})
vinn_source vinn_s 0 pulse(0.60 0.30 2.45n 100p 100p {period - 100p} {2*period})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

.options klu trtol=1
.save v(xcore.outp) v(xcore.outn) v(xcore.xbuffer.pbias) v(xcore.lclk) v(xcore.lclkb)
.tran 50p {200*period} 0 50p

.control
run
let diff = v(xcore.outp) - v(xcore.outn)
let pb = v(xcore.xbuffer.pbias)
* the buffer output just before the decision edge of clock k (2.6 ns into it), and the tail bias
foreach k 4 5 10 11 20 21 40 41 60 61 80 81 100 101 140 141 180 181 198 199
  let when = $k * 5e-9 + 2.6e-9
  meas tran held_$k find diff at=$&when
  meas tran pbias_$k find pb at=$&when
end
.endc
.end
