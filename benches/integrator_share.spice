* danpi integrator: one share, settling and reset

.include benches/integrator_channels.spice

.control
set num_threads=1
let tclk_s = 100e-9
let n_cycles = 16

* Run 1: reset from 64 mV, idle share at full scale (+VDDA on channel a, -VDDA
* on b), then a share ten times as long at 1 mV with d = 1 on a and d = 0 on b.
* The long share ends near zero state, so leakage hardly moves its end value.
* The reset and the idle share run at reltol 1e-4 to save time; they leave the
* same state within 1 uV as the tight setting, which takes over at 2.05 tclk.
option reltol=1e-4 chgtol=1e-14 vntol=1e-6
stop when time > 2.05e-7
run
delete all
option reltol=1e-5 chgtol=1e-18 vntol=1e-7
resume
let vdd_v = v(vdda)[0]
let half = vdd_v/2
let low = 0.1*vdd_v
let high = 0.9*vdd_v
let da = v(xa.ip) - v(xa.in)
let db = v(xb.ip) - v(xb.in)

* reset residue as ph2 of cycle 1 starts
meas tran a_idle when v(xa.ph2)=$&low rise=2
meas tran b_idle when v(xb.ph2)=$&low rise=2
meas tran a_residue find da at=$&a_idle
meas tran b_residue find db at=$&b_idle
let reset_residue_mv = abs(a_residue)*1e3
if abs(b_residue) > abs(a_residue)
  let reset_residue_mv = abs(b_residue)*1e3
end

* one share against the reference: step = a*(vref - vin - state)
meas tran a_start when v(xa.ph2)=$&low rise=3
meas tran a_end when v(xa.ph2)=$&high fall=3
meas tran b_start when v(xb.ph2)=$&low rise=3
meas tran b_end when v(xb.ph2)=$&high fall=3
meas tran a_d0 find da at=$&a_start
meas tran a_d1 find da at=$&a_end
meas tran b_d0 find db at=$&b_start
meas tran b_d1 find db at=$&b_end
meas tran a_inp find v(xa.inp) at=$&a_start
meas tran a_inn find v(xa.inn) at=$&a_start
meas tran b_inp find v(xb.inp) at=$&b_start
meas tran b_inn find v(xb.inn) at=$&b_start
let a_share = (a_d1 - a_d0)/(vdd_v - (a_inp - a_inn) - a_d0)
let b_share = (b_d1 - b_d0)/(-vdd_v - (b_inp - b_inn) - b_d0)
let a0_share = 2/(a_share + b_share) - 1

* latched rst_int and first change only after ph2d has fallen
meas tran a_ph2d_0 when v(xa.xclk.ph2d)=$&half fall=1
meas tran a_ph2d_1 when v(xa.xclk.ph2d)=$&half fall=2
meas tran a_rstl when v(xa.xclk.rstl)=$&half fall=1
meas tran a_firstl_on when v(xa.xclk.firstl)=$&half rise=1
meas tran a_firstl_off when v(xa.xclk.firstl)=$&half fall=1
let margin = a_rstl - a_ph2d_0
if a_firstl_on - a_ph2d_0 < margin
  let margin = a_firstl_on - a_ph2d_0
end
if a_firstl_off - a_ph2d_1 < margin
  let margin = a_firstl_off - a_ph2d_1
end
set margin_control = "$&margin"
echo "a0_share = $&a0_share"
echo "reset_residue_mv = $&reset_residue_mv"

* waveforms for the settling measurement
let up_d = da
let up_ph2 = v(xa.ph2)
let down_d = db
let down_ph2 = v(xb.ph2)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata settle.txt up_d up_ph2 down_d down_ph2
.endc
