danpi integrator for the model: A0 over 110 cycles

.include benches/integrator_channels.spice

* Both channels take -0.9 V and -0.35 V for the idle share and two more, which
* leaves their states about 1.6 mV apart, then the same -4 mV input and the
* same toggling d, so the difference of their states decays by A0 over whole
* cycles alone. The -4 mV input holds both states near +3.6 mV, away from the
* comparator's switching point: a comparator load left balanced within a few
* microvolts stalled the solver in its latch. The runner sets common_mode (the
* input common mode less VDDA/2), max_step and shunt in a control block of its
* own ahead of this one.
.control
set num_threads=1
let tclk_s = 100e-9
let n_cycles = 110
alterparam stretch=1
alterparam cm=$common_mode
alterparam vin_a_first=-0.9
alterparam vin_b_first=-0.35
alterparam vin_last=-4e-3
alterparam toggle=1
alterparam d_b=1
alterparam t_inputs=4e-7
reset

* Run at the integrator bench's reltol of 1e-4. At 1e-3 the runs took half
* the time but stopped with a time step too small in the clock generator at
* slow and fast. Even at 1e-4 some runs stop in a bench buffer's internal
* node, so the runner tries again with another step limit or node shunt
* (rshunt of 1 pS to ground takes under 1e-8 of the state a cycle).
option reltol=1e-4 chgtol=1e-14 vntol=1e-6 rshunt=$shunt
let t_first = 4.45*tclk_s
let t_last = (4.45 + n_cycles)*tclk_s
let t_stop = t_last + 0.2*tclk_s
tran 1n $&t_stop 0 $max_step
let pair = v(xa.ip) - v(xa.in) - v(xb.ip) + v(xb.in)
meas tran pair_first find pair at=$&t_first
meas tran pair_last find pair at=$&t_last
let a0_cycles = 1/(1 - (pair_last/pair_first)^(1/n_cycles)) - 1
let pair_first_mv = 1e3*pair_first
echo "pair_first_mv = $&pair_first_mv"
echo "a0_cycles = $&a0_cycles"
.endc

.end
