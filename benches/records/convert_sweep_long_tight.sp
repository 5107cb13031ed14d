danpi 1024-cycle conversion at an input set from the command line, 10 MHz, ten times tighter tolerance

.param tclk=100n
.include benches/records/convert_long.spice
.options reltol=5e-5 chgtol=1e-16

.end
