* danpi integrator fixture: two channels with their clock generators

.param tclk=100n
.param tedge=0.2n
.param rsource=1k

* run setup, changed with alterparam between the runs below
.param stretch=10
.param cm=0
.param vin_a_first={vdd}
.param vin_b_first={-vdd}
.param vin_last=0.001
.param t_inputs={2*tclk}
.param toggle=0
.param d_a=1
.param d_b=0

* cycle k starts at the rising clock edge; cycle 2 holds phase 2 for stretch half periods
.param t3={(2.5 + 0.5*stretch)*tclk}

* bench channel: kit buffers, clock generator, integrator and comparator load
.include spice/danpi_modulator.spice
.subckt channel clk_src d_src first_src rst_src inp_src inn_src vdda vdrv
xbclk clk clk_src vdrv 0 sg13g2_buf_1
xbd d d_src vdrv 0 sg13g2_buf_1
xbfirst first first_src vdrv 0 sg13g2_buf_1
xbrst rst_int rst_src vdrv 0 sg13g2_buf_1
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}
xclk clk d rst_int first ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst vdda 0
+ danpi_clkgen
xcore inp inn ip in ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst dcmp dbcmp
+ vdda 0 danpi_core
xroute ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst 0 danpi_routes
cdcmp dcmp 0 2f
cdbcmp dbcmp 0 2f
.ends channel

* supplies: the channels on VDDA, bench drivers on their own rail
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, repeating cycle 3 from t3 on
vclk clk_src 0 pwl(0 {vdd} {0.5*tclk} {vdd} {0.5*tclk+tedge} 0 {tclk} 0 {tclk+tedge} {vdd}
+ {1.5*tclk} {vdd} {1.5*tclk+tedge} 0 {2*tclk} 0 {2*tclk+tedge} {vdd}
+ {2.5*tclk} {vdd} {2.5*tclk+tedge} 0 {t3} 0 {t3+tedge} {vdd}
+ {t3+0.5*tclk} {vdd} {t3+0.5*tclk+tedge} 0 {t3+tclk} 0) r={t3}

* controls change just after the rising clock edge, as the decimator's do
vrst rst_src 0 pwl(0 {vdd} {tclk+0.1n} {vdd} {tclk+0.1n+tedge} 0)
vfirst first_src 0 pwl(0 0 {tclk+0.1n} 0 {tclk+0.1n+tedge} {vdd} {2*tclk+0.1n} {vdd}
+ {2*tclk+0.1n+tedge} 0)
vda da_src 0 pulse({d_a*vdd} {(1-toggle)*d_a*vdd} {tclk+0.1n} {tedge} {tedge} {tclk-tedge} {2*tclk})
vdb db_src 0 pulse({d_b*vdd} {(1-toggle)*d_b*vdd} {tclk+0.1n} {tedge} {tedge} {tclk-tedge} {2*tclk})

* inputs behind the source impedance; both channels take vin_last from t_inputs on
vinpa inpa 0 pwl(0 {vdd/2+cm+vin_a_first/2} {t_inputs+0.1n} {vdd/2+cm+vin_a_first/2}
+ {t_inputs+0.1n+tedge} {vdd/2+cm+vin_last/2})
vinna inna 0 pwl(0 {vdd/2+cm-vin_a_first/2} {t_inputs+0.1n} {vdd/2+cm-vin_a_first/2}
+ {t_inputs+0.1n+tedge} {vdd/2+cm-vin_last/2})
vinpb inpb 0 pwl(0 {vdd/2+cm+vin_b_first/2} {t_inputs+0.1n} {vdd/2+cm+vin_b_first/2}
+ {t_inputs+0.1n+tedge} {vdd/2+cm+vin_last/2})
vinnb innb 0 pwl(0 {vdd/2+cm-vin_b_first/2} {t_inputs+0.1n} {vdd/2+cm-vin_b_first/2}
+ {t_inputs+0.1n+tedge} {vdd/2+cm-vin_last/2})

xa clk_src da_src first_src rst_src inpa inna vdda vdrv channel
xb clk_src db_src first_src rst_src inpb innb vdda vdrv channel

* the reset starts from 64 mV of either sign
.ic v(xa.ip)=0.032 v(xa.in)=-0.032 v(xb.ip)=-0.032 v(xb.in)=0.032

.options method=gear reltol=1e-5 chgtol=1e-18 vntol=1e-7
.save v(vdda) v(xa.ip) v(xa.in) v(xa.inp) v(xa.inn) v(xa.ph2) v(xa.clk) v(xa.ph1) v(xa.ph1d)
+ v(xa.ph1db) v(xa.xclk.ph2d) v(xa.xclk.dl) v(xa.xclk.firstl) v(xa.xclk.rstl) v(xb.ip) v(xb.in)
+ v(xb.inp) v(xb.inn) v(xb.ph2)
.tran 1n {7.52*tclk} 0 5n
