Lestrel converter, buffer settling in hold with a 100 MHz full-scale input at 200 MS/s

.include $ROOT/cells/lestrel_core.spice
.include $ROOT/benches/converter_fixture.spice
.include $ROOT/benches/trim_code4.spice

* Input, 800 mV p-p differential at 0.45 V common mode, behind 500 ohm. The phase is set
* in the control block so that the samples land near the peaks, on the zero crossings and
* halfway between.
.param phase=73.8
vinp_source vinp_s 0 sin(0.45 0.2 100meg 0 0 {phase})
vinn_source vinn_s 0 sin(0.45 -0.2 100meg 0 0 {phase})
rinp vinp_s vinp 500
rinn vinn_s vinn 500

* normal mode
vtransparent transparent_s 0 0
rtransparent transparent_s transparent 50

.save v(vinp_s) v(vinn_s) v(xcore.outp) v(xcore.outn) v(vdd)
.save v(xcore.clk_th) v(xcore.xtrack.gate) v(xcore.lclk) v(xcore.lclkb)

.options klu

.control
* Every edge trails the fixture clock (falling at k 5 ns) by a fixed delay, so the first run
* measures the delays once. A hold runs from the clk_th falling edge to the latch clock's
* rising edge, where the masters decide. The sampling instant is the switch gate's falling
* edge, which sets the phases of the later runs.
let phases = vector(3)
let phases[0] = 73.8
let error_worst = 0
let source_gain = 1
let hold_start_ps = 0
let sample_delay_ps = 0
let hold_end_ps = 0
let run = 0
while run lt 3
  let phase_now = phases[run]
  alterparam phase = $&phase_now
  reset
  * 25 ps largest step: at ff_cold the error reads 0.602 mV, against 0.606 mV at 10 ps, at 40%
  * of the CPU
  tran 5p 42n 0 25p

  if run = 0
    let half_supply = v(vdd)[0] / 2
    set half = $&half_supply
    meas tran th_fall_s when v(xcore.clk_th)=$half fall=1 td=10n
    meas tran gate_fall_s when v(xcore.xtrack.gate)=$half fall=1 td=10n
    meas tran latch_rise_s when v(xcore.lclk)=v(xcore.lclkb) rise=1 td=10n
    let hold_start_ps = 1e12 * (th_fall_s - 10e-9)
    let sample_delay_ps = 1e12 * (gate_fall_s - 10e-9)
    let hold_end_ps = 1e12 * (latch_rise_s - 12.5e-9)
    let phases[1] = -36 * sample_delay_ps / 1000
    let phases[2] = 45 - 36 * sample_delay_ps / 1000
  end

  linearize v(xcore.outp) v(xcore.outn) v(vinp_s) v(vinn_s)
  let out_diff = v(xcore.outp) - v(xcore.outn)
  let src_diff = v(vinp_s) - v(vinn_s)

  * The first run samples near the peaks and gives the gain from the source, which refers
  * every later error to the input.
  if run = 0
    let first = floor((30e-9 + sample_delay_ps * 1e-12) / 5e-12 + 0.5)
    let second = floor((35e-9 + sample_delay_ps * 1e-12) / 5e-12 + 0.5)
    let first_end = floor((32.5e-9 + hold_end_ps * 1e-12) / 5e-12 + 0.5)
    let second_end = floor((37.5e-9 + hold_end_ps * 1e-12) / 5e-12 + 0.5)
    let source_gain = (out_diff[first_end] - out_diff[second_end]) / (src_diff[first] - src_diff[second])
  end

  * holds 2 to 7, after the first clock
  let sample = 2
  while sample lt 8
    let early = floor((5e-9 * sample + hold_start_ps * 1e-12 + 1.25e-9) / 5e-12 + 0.5)
    let final = floor((5e-9 * sample + 2.5e-9 + hold_end_ps * 1e-12) / 5e-12 + 0.5)
    let error = abs(out_diff[early] - out_diff[final]) / abs(source_gain)
    if error gt error_worst
      let error_worst = error
    end
    let sample = sample + 1
  end
  let run = run + 1
end

let error_mv = 1000 * error_worst
echo "error_mv = $&error_mv"
echo "source_gain = $&source_gain"
echo "sample_delay_ps = $&sample_delay_ps"
echo "hold_start_ps = $&hold_start_ps"
echo "hold_end_ps = $&hold_end_ps"
.endc
.end
