* danpi modulator power, closed loop

.include spice/danpi_modulator.spice

.param vin=0.012
.param tclk=100n
.param rsource=1k

* supplies: the modulator alone on VDDA, bench drivers on their own rail
Vdda vdda 0 {vdd}
Vdrv vdrv 0 {vdd}

* input at mid supply behind the source impedance
Vinp inp_src 0 {vdd/2 + vin/2}
Vinn inn_src 0 {vdd/2 - vin/2}
Rinp inp_src inp {rsource}
Rinn inn_src inn {rsource}

* clock and control through kit buffers
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
xbclk clk clk_src vdrv 0 sg13g2_buf_1
Vrst rst_src 0 pwl(0 {vdd} {1.9*tclk} {vdd} {1.9*tclk+0.2n} 0)
xbrst rst_int rst_src vdrv 0 sg13g2_buf_1
Vfirst first_src 0 pwl(0 0 {1.9*tclk} 0 {1.9*tclk+0.2n} {vdd} {2.9*tclk} {vdd} {2.9*tclk+0.2n} 0)
xbfirst first first_src vdrv 0 sg13g2_buf_1

* modulator, its decision loaded by a kit buffer as the decimator's input
xmod inp inn clk d db rst_int first vdda 0 danpi_modulator
xbd dload d vdrv 0 sg13g2_buf_1
Cdload dload 0 2f

* At reltol 1e-4 the loop decided wrongly at states under 1 mV
.options method=gear reltol=1e-5
.save i(Vdda) v(vdda) v(xmod.ip) v(xmod.in) v(d)
.tran 0.5n {42*tclk}

.control
set num_threads=1
run

* average supply power over 30 whole cycles once the loop runs
let tclk_s = 100e-9
let t0 = 12*tclk_s
let t1 = 42*tclk_s
meas tran vdda_charge integ i(Vdda) from=$&t0 to=$&t1
let vdda_v = v(vdda)[0]
let modulator_uw = -vdda_charge*vdda_v/(t1 - t0)*1e6

* largest integrator state over the same cycles
let state = abs(v(xmod.ip) - v(xmod.in))
meas tran state_max max state from=$&t0 to=$&t1
let state_max_mv = state_max*1e3

* count decisions that are one
meas tran d_high_ns integ v(d) from=$&t0 to=$&t1
let duty = d_high_ns/(vdda_v*(t1 - t0))

echo "modulator_uw = $&modulator_uw"
echo "loop_state_max_mv = $&state_max_mv"
echo "d_duty = $&duty"
.endc

.end
