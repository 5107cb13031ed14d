danpi conversion at -0.45 V, 20 MHz

.param vin=-0.45
.param tclk=50n
.include benches/convert_common.spice
.end
