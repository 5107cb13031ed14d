danpi conversion at -0.45 V, 10 MHz

.param vin=-0.45
.param tclk=100n
.include benches/convert_common.spice
.end
