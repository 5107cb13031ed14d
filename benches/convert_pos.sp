danpi conversion at 0.9 V, 10 MHz

.param vin=0.9
.param tclk=100n
.include benches/convert_common.spice
.end
