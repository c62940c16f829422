Lestrel input buffer, step response of the reference loop that biases the tails

.include $ROOT/benches/slice_standin.spice

* supplies and the bench bias as the converter fixture gives them
vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_bench 0 {vdd}
ibias_source 0 nbias 100u
ribias nbias 0 1meg
xmaster1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaster4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* buffer with its inputs at the hold-node common mode, into its stand-in slices
vinp inp 0 0.45
vinn inn 0 0.45
xbuffer inp inn outp outn nbias vdd vss input_buffer
xload_p outp vdd_bench vss slice_standin
xload_n outn vdd_bench vss slice_standin
coutp outp 0 60f
coutn outn 0 60f

* A 10 uA step drawn from the reference node (about an eighth of the reference current) at
* 20 ns. The bench reaches the node by its flattened name.
istep xbuffer.reference_gate 0 pwl(0 0 20n 0 20.1n 10u)

.save v(xbuffer.reference_gate) v(xbuffer.replica) @m.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[id]

.control
tran 50p 800n 0 0.2n
linearize v(xbuffer.reference_gate) @m.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[id]
let gate = v(xbuffer.reference_gate)
let tail = abs(@m.xbuffer.xtail_p.msky130_fd_pr__pfet_01v8[id])
meas tran gate_before find gate at=19n
meas tran gate_after find gate at=790n
meas tran gate_low min gate from=20n to=790n
meas tran tail_before find tail at=19n
meas tran tail_after find tail at=790n
meas tran tail_high max tail from=20n to=790n

* The loop node moves down, so its overshoot is how far it goes below its final value. The
* tails follow through the 100 ns filter and must not overshoot either.
let gate_step = gate_after - gate_before
let tail_step = tail_after - tail_before
let bias_overshoot_pct = 100 * (gate_after - gate_low) / abs(gate_step)
let tail_overshoot_pct = 100 * (tail_high - tail_after) / abs(tail_step)

* settling, the last point outside 2% (loop node) or 1% (tails) of the step
let gate_error = abs(gate - gate_after) / abs(gate_step)
let tail_error = abs(tail - tail_after) / abs(tail_step)
let gate_last = 0
let tail_last = 0
let point = 0
while point lt length(time)
  if time[point] gt 20e-9
    if gate_error[point] gt 0.02
      let gate_last = time[point]
    end
    if tail_error[point] gt 0.01
      let tail_last = time[point]
    end
  end
  let point = point + 1
end
let bias_settle_ns = 1e9 * (gate_last - 20e-9)
let tail_settle_ns = 1e9 * (tail_last - 20e-9)
let tail_step_pct = 100 * tail_step / tail_before
echo "bias_overshoot_pct = $&bias_overshoot_pct"
echo "bias_settle_ns = $&bias_settle_ns"
echo "tail_overshoot_pct = $&tail_overshoot_pct"
echo "tail_settle_ns = $&tail_settle_ns"
echo "tail_step_pct = $&tail_step_pct"
.endc
.end
