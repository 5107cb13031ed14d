danpi conversion at an input set from the command line, 10 MHz, ten times tighter tolerance

.param tclk=100n
.include benches/convert_common.spice
.options reltol=5e-5 chgtol=1e-16

.end
