* phasecheck.inc: proof, in every transient bench, that the co-simulated clock generator kept
* its count. Include inside .control after the run. ngspice's d_cosim runs the logic only on
* accepted steps and can drop or repeat a clock edge when one analog step spans more than one
* edge, so the transient benches limit the step to 75 ns (under half the 156 ns clock);
* a lost or doubled edge moves every later chopper edge by 156 ns. The time from the second to
* the last rising edge of c1 must be a whole number of 10 us periods within 10 ns, else the deck
* stops with an error line and no figure stands.
meas tran c1_rise2 when v(c1)=0.5 rise=2
meas tran c1_riselast when v(c1)=0.5 rise=last
let phase_periods = (c1_riselast - c1_rise2) / 1e-5
let phase_slip_ns = abs(phase_periods - floor(phase_periods + 0.5)) * 1e4
print phase_periods phase_slip_ns
if phase_slip_ns gt 10
  echo "Error: the clock generator lost or repeated a clock edge"
  quit
end
