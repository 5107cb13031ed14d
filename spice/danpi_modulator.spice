* danpi modulator

.subckt danpi_modulator INP INN clk d db rst_int first VDDA VSSA

* integrator with its switches
xint INP INN ip in ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst VDDA VSSA
+ danpi_integrator

* comparator on ph1, IN as the non-inverting input
xcmp ip in ph1 d db VDDA VSSA danpi_comparator

* phases, selects and reset
xclk clk d rst_int first ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst VDDA VSSA
+ danpi_clkgen

.ends danpi_modulator
