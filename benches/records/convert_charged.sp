danpi conversion at -0.45 V from charged integrator nodes, 10 MHz

.param vin=-0.45
.param tclk=100n
.param charge=0.3
.include benches/convert_common.spice

* IP and IN start charged, and rst_n is released mid-cycle
.ic v(xdut.xmod.ip)={charge} v(xdut.xmod.in)={-charge}

.end
