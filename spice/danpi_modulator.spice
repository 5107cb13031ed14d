* danpi modulator

.include danpi_core.spice

* Estimated route loads between the clock generator and the core. The
* Metal2 runs from the clock generator's north edge to the core's pins are
* taken as 2 fF each. ph1 also carries the core's own route to the
* comparator's clock, about 230 um of Metal3 that only the drawn core holds,
* estimated at 20 fF.
.subckt danpi_routes ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst VSSA
cph1 ph1 VSSA 20f
cph1d ph1d VSSA 2f
cph1db ph1db VSSA 2f
cph2 ph2 VSSA 2f
cselhi selhi VSSA 2f
cselhib selhib VSSA 2f
csello sello VSSA 2f
csellob sellob VSSA 2f
cjoin join VSSA 2f
cjoinb joinb VSSA 2f
crst rst VSSA 2f
.ends danpi_routes

.subckt danpi_modulator INP INN clk d db rst_int first VDDA VSSA

* integrator and comparator
xcore INP INN ip in ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst d db VDDA VSSA
+ danpi_core

* phases, selects and reset
xclk clk d rst_int first ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst VDDA VSSA
+ danpi_clkgen

* routes between them
xroute ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst VSSA danpi_routes

.ends danpi_modulator
