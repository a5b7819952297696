* phasecheck.inc: clock generator's count checked, included in .control after a transient run
* d_cosim runs the logic on accepted steps only and can drop or repeat an edge when one step
* spans two, so transient benches cap the step at 75 ns, under half the 156 ns clock. A lost or
* doubled edge shifts every later chopper edge by 156 ns.
* c1's second to last rising edge: whole 10 us periods within 10 ns
meas tran c1_rise2 when v(c1)=0.5 rise=2
meas tran c1_riselast when v(c1)=0.5 rise=last
let phase_periods = (c1_riselast - c1_rise2) / 1e-5
let phase_slip_ns = abs(phase_periods - floor(phase_periods + 0.5)) * 1e4
print phase_periods phase_slip_ns
if phase_slip_ns gt 10
  echo "Error: the clock generator lost or repeated a clock edge"
  quit
end
