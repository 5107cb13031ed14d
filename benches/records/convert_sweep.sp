danpi conversion at an input set from the command line, 10 MHz

.param tclk=100n
.include benches/convert_common.spice
.end
