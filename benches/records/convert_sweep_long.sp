danpi 1024-cycle conversion at an input set from the command line, 10 MHz

.param tclk=100n
.include benches/records/convert_long.spice
.end
