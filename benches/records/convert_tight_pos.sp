danpi conversion at 0.9 V, 10 MHz, ten times tighter tolerance

.param vin=0.9
.param tclk=100n
.include benches/convert_common.spice
.options reltol=5e-5 chgtol=1e-16

.end
