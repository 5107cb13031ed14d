danpi conversion at -0.45 V, 10 MHz, ten times tighter tolerance

.param vin=-0.45
.param tclk=100n
.include benches/convert_common.spice
.options reltol=5e-5 chgtol=1e-16

.end
