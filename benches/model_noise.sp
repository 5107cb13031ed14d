danpi comparator noise at its integrating point

* The input stage is held where it integrates: clk high, inputs at the
* integrator's common mode, and the ramp nodes at the voltage where the latch
* takes over. The inductors fix that point for the operating point and are open
* circuits in the noise analysis, so the ramp nodes see only the circuit.
.param cm=0
.param ramp_trip=0.4

* Supplies
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0

* Inputs and clock
Vip ip 0 {cm}
Vin in 0 dc {cm} ac 1
Vclock clk 0 {vdd}

Xdut ip in clk d db vdda vssa danpi_comparator
Xload_d load_d d vdda vssa sg13g2_buf_1
Xload_db load_db db vdda vssa sg13g2_buf_1

* Integrating point
Vhold hold 0 {ramp_trip}
Lhold_p xdut.ramp_p hold 1e6
Lhold_n xdut.ramp_n hold 1e6

.control
set num_threads=1
noise v(xdut.ramp_p, xdut.ramp_n) vin dec 50 1k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata noise.txt inoise_spectrum
.endc

.end
