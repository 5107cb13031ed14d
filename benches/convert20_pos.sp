danpi conversion at 0.9 V, 20 MHz

.param vin=0.9
.param tclk=50n
.include benches/convert_common.spice
.end
