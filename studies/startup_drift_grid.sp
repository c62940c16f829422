Lestrel start-up drift, sampling edges on a 10 ps grid: the held buffer output and the tail bias from the operating point on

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

* time points every 10 ps from 0.25 to 0.80 ns after each falling clock edge, where the
* switch gate falls at every corner, forced by a repeating source loaded by 1 kohm
vgrid grid 0 pwl(0 0 0.250n 0m 0.260n 1m 0.270n 0m 0.280n 1m 0.290n 0m 0.300n 1m 0.310n 0m
+ 0.320n 1m 0.330n 0m 0.340n 1m 0.350n 0m 0.360n 1m 0.370n 0m 0.380n 1m 0.390n 0m
+ 0.400n 1m 0.410n 0m 0.420n 1m 0.430n 0m 0.440n 1m 0.450n 0m 0.460n 1m 0.470n 0m
+ 0.480n 1m 0.490n 0m 0.500n 1m 0.510n 0m 0.520n 1m 0.530n 0m 0.540n 1m 0.550n 0m
+ 0.560n 1m 0.570n 0m 0.580n 1m 0.590n 0m 0.600n 1m 0.610n 0m 0.620n 1m 0.630n 0m
+ 0.640n 1m 0.650n 0m 0.660n 1m 0.670n 0m 0.680n 1m 0.690n 0m 0.700n 1m 0.710n 0m
+ 0.720n 1m 0.730n 0m 0.740n 1m 0.750n 0m 0.760n 1m 0.770n 0m 0.780n 1m 0.790n 0m
+ 0.800n 1m 5n 0) r=0
rgrid grid 0 1k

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
