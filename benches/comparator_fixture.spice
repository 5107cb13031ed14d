* danpi comparator fixture

* Keep reltol at 1e-5 or tighter. At 1e-4 the latch resolves on integration
* error, and the offset search lands up to 0.8 mV off with a false hysteresis
* that follows the previous decision.
.option method=gear reltol=1e-5

.param vdiff=1m dinit=0 cm=0

* Supplies
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0

* Integrator nodes
* IP and IN float on the feedback capacitor while the comparator evaluates,
* so each input is a high resistance into the integrator's capacitance: both
* halves of Cf between them and the 0.5 pF common-mode capacitor on each. The
* common mode is 0 V (VSSA), the middle of the integrator's range, unless cm
* moves it.
Vsource_p source_p 0 {cm - vdiff/2}
Vsource_n source_n 0 {cm + vdiff/2}
Rsource_p source_p ip 1meg
Rsource_n source_n in 1meg
Cfeedback ip in 12.98p
Cground_p ip 0 0.5p
Cground_n in 0 0.5p

* Clock
Vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Xclock_buffer clk clock_source vdda vssa sg13g2_buf_1

Xdut ip in clk d db vdda vssa danpi_comparator

* Next-stage load, standing in for the clock generator's latch inputs
Xload_d load_d d vdda vssa sg13g2_buf_1
Xload_db load_db db vdda vssa sg13g2_buf_1

* Previous decision
.ic v(d)={dinit}

.save v(clk) v(d) v(vdda)
