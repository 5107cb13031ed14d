danpi integrator for the model: A0 over 110 cycles

.include benches/integrator_channels.spice

* Both channels start from states about 2 mV apart (+-0.35 V for the idle share
* and two more), then take the same 1 mV input and the same toggling d, so the
* difference of their states decays by A0 over whole cycles alone. The runner sets
* common_mode (the input common mode less VDDA/2) in a control block of its own
* ahead of this one.
.control
set num_threads=1
let tclk_s = 100e-9
let n_cycles = 110
alterparam stretch=1
alterparam cm=$common_mode
alterparam vin_a_first=0.35
alterparam vin_b_first=-0.35
alterparam toggle=1
alterparam d_b=1
alterparam t_inputs=4e-7
reset

* Run at reltol 1e-3 to halve the time. Over 20 cycles at fast and the high
* common mode it reads A0 595.6 against 596.7 at 1e-4.
option reltol=1e-3 chgtol=1e-14 vntol=1e-6
let t_first = 4.45*tclk_s
let t_last = (4.45 + n_cycles)*tclk_s
let t_stop = t_last + 0.2*tclk_s
tran 1n $&t_stop 0 5n
let pair = v(xa.ip) - v(xa.in) - v(xb.ip) + v(xb.in)
meas tran pair_first find pair at=$&t_first
meas tran pair_last find pair at=$&t_last
let a0_cycles = 1/(1 - (pair_last/pair_first)^(1/n_cycles)) - 1
let pair_first_mv = 1e3*pair_first
echo "pair_first_mv = $&pair_first_mv"
echo "a0_cycles = $&a0_cycles"
.endc

.end
