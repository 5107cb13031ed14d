* danpi 256-cycle conversion

.include spice/danpi.spice

* supplies, ramped at power-up
vdda vdda 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vdd})
vdrive vdrive 0 pwl(0 0 10n {vdd})

* differential input, common mode cm away from mid-supply
.param cm=0
vinp inp_src 0 {vdd/2 + cm + vin/2}
vinn inn_src 0 {vdd/2 + cm - vin/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* clock, reset released mid-cycle, 256-cycle length
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
xdclk clk clk_src vdrive 0 sg13g2_buf_1
vrst rst_src 0 pulse(0 {vdd} {3.25*tclk} 0.2n 0.2n 1 2)
rrst rst_src rst_n 1k
vlength length_src 0 {vdd}
rlength length_src length 1k

* converter
xdut inp inn clk rst_n length code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ vdda 0 vddd 0 danpi vlogic={vdd}

* Release comes at clock edge 4, cycle 0 starts at edge 5 and the first whole
* conversion loads its code at edge 262. The run stops one cycle later.
.param tstop={263*tclk}
.csparam vdd_v={vdd}
.csparam vin_v={vin}
.csparam tclk_s={tclk}
.options method=gear reltol=5e-4 chgtol=1e-15
* The XSPICE devices make ngspice lower trtol to 1. Raising it again with
* xtrtol, trapezoidal integration, or chgtol at 1e-14 each stopped some of the
* six conversions with a time step too small, so only chgtol is relaxed.
* At reltol 1e-3 some inputs stopped with a time step too small during the
* comparator's decision; 5e-4 halves the steps there.
.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.save v(xdut.xmod.xclk.ph2d) v(xdut.xmod.xclk.dl) v(xdut.xmod.xclk.firstl) v(xdut.xmod.xclk.rstl)
* Start from zero node voltages, because the operating point of the clock
* generator's latches does not converge reliably. The supplies ramp up over
* 10 ns, since a step from zero stopped some runs at their first time point,
* and rst_n holds the loop in reset until the supplies and latches have settled.
* The step is held to 5 ns, because at 10 ns some inputs stopped at a clock
* edge, and Gear damped a latch that was left balanced.
.tran 5n {tstop} uic

.control
set num_threads=1
run

* count valid pulses
let threshold = vdd_v/2
let high = v(valid) gt threshold
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let valid_count = mean(rises)*length(rises)

* read the code over the middle of the first valid pulse
let code = -1
if valid_count > 0
  let valid_rise = vecmin(time + 1 - high)
  let window = (time gt valid_rise + tclk_s/4) * (time lt valid_rise + 3*tclk_s/4)
  let code = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
    let level = mean(v($bit)*window)/mean(window)
    let code = code + weight*(level gt threshold)
    let weight = 2*weight
  end
end

* latched selects against the end of each share, for the post script
let ph2d = v(xdut.xmod.xclk.ph2d)
let dl = v(xdut.xmod.xclk.dl)
let firstl = v(xdut.xmod.xclk.firstl)
let rstl = v(xdut.xmod.xclk.rstl)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata select.txt ph2d dl firstl rstl

echo "cycles = 256"
echo "vdd_v = $&vdd_v"
echo "vin_v = $&vin_v"
echo "code = $&code"
echo "valid_count = $&valid_count"
.endc
