danpi clock generator: phase gap and edge delay, loaded by the core

.include spice/danpi_modulator.spice

.param tclk=100n
.param tedge=0.2n
.param tdecide=3n
.param vin=0.012

* supplies, ramped at power-up: the modulator cells on VDDA, bench drivers on their own rail
vdda vdda 0 pwl(0 0 10n {vdd})
vdrv vdrv 0 pwl(0 0 10n {vdd})

* clock rises at each cycle start from 100 ns on
vclk clk_src 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
xbclk clk clk_src vdrv 0 sg13g2_buf_1

* rst_int and first as the decimator drives them, just after the rising edge
vrst rst_src 0 pwl(0 {vdd} {2*tclk+0.5n} {vdd} {2*tclk+0.5n+tedge} 0)
xbrst rst_int rst_src vdrv 0 sg13g2_buf_1
vfirst first_src 0 pwl(0 0 {2*tclk+0.5n} 0 {2*tclk+0.5n+tedge} {vdd} {3*tclk+0.5n} {vdd}
+ {3*tclk+0.5n+tedge} 0)
xbfirst first first_src vdrv 0 sg13g2_buf_1

* decision as the comparator gives it, 1 in cycle 2 and 0 in cycle 3, and so on
vd d_src 0 pulse(0 {vdd} {3*tclk+tdecide} {tedge} {tedge} {tclk-tedge} {2*tclk})
xbd d d_src vdrv 0 sg13g2_buf_1

* inputs at mid supply behind the source impedance
vinp inp_src 0 {vdd/2 + vin/2}
vinn inn_src 0 {vdd/2 - vin/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* clock generator with the drawn core and the routes between them
xclk clk d rst_int first ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst vdda 0
+ danpi_clkgen
xcore inp inn ip in ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst dcmp dbcmp
+ vdda 0 danpi_core
xroute ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst 0 danpi_routes
xbdcmp dload dcmp vdrv 0 sg13g2_buf_1
cdload dload 0 2f
cdbcmp dbcmp 0 2f

.options method=gear reltol=1e-4
.save v(vdda) v(clk) v(ph1) v(ph1d) v(ph1db) v(ph2) v(xclk.ph2d) v(selhi) v(sello) v(join) v(rst)
* Start from zero node voltages, because the operating point of the latches
* did not converge at slow and -40 C
.tran 0.25n {7.3*tclk} 0 0.25n uic

.control
set num_threads=1
run
let vdd_v = v(vdda)[length(v(vdda)) - 1]
let half = vdd_v/2
let tclk_s = 100e-9

* phase edges after the rising and falling clock edges of cycles 2 to 5
let gaps = vector(16)
let delays = vector(40)
let slot = 0
foreach k 3 4 5 6
  let t_rise = ($k - 0.25)*tclk_s
  let t_fall = ($k + 0.25)*tclk_s
  meas tran clk_rise_$k when v(clk)=$&half rise=1 td=$&t_rise
  meas tran ph2_fall_$k when v(ph2)=$&half fall=1 td=$&t_rise
  meas tran ph2d_fall_$k when v(xclk.ph2d)=$&half fall=1 td=$&t_rise
  meas tran ph1_rise_$k when v(ph1)=$&half rise=1 td=$&t_rise
  meas tran ph1d_rise_$k when v(ph1d)=$&half rise=1 td=$&t_rise
  meas tran ph1db_fall_$k when v(ph1db)=$&half fall=1 td=$&t_rise
  meas tran clk_fall_$k when v(clk)=$&half fall=1 td=$&t_fall
  meas tran ph1_fall_$k when v(ph1)=$&half fall=1 td=$&t_fall
  meas tran ph1d_fall_$k when v(ph1d)=$&half fall=1 td=$&t_fall
  meas tran ph1db_rise_$k when v(ph1db)=$&half rise=1 td=$&t_fall
  meas tran ph2_rise_$k when v(ph2)=$&half rise=1 td=$&t_fall
  meas tran ph2d_rise_$k when v(xclk.ph2d)=$&half rise=1 td=$&t_fall
  let gaps[4*slot] = ph2_rise_$k - ph1d_fall_$k
  let gaps[4*slot + 1] = ph2_rise_$k - ph1db_rise_$k
  let gaps[4*slot + 2] = ph2_rise_$k - ph1_fall_$k
  let gaps[4*slot + 3] = ph1_rise_$k - ph2d_fall_$k
  let delays[10*slot] = ph1_fall_$k - clk_fall_$k
  let delays[10*slot + 1] = ph1d_fall_$k - clk_fall_$k
  let delays[10*slot + 2] = ph1db_rise_$k - clk_fall_$k
  let delays[10*slot + 3] = ph2_rise_$k - clk_fall_$k
  let delays[10*slot + 4] = ph2d_rise_$k - clk_fall_$k
  let delays[10*slot + 5] = ph2_fall_$k - clk_rise_$k
  let delays[10*slot + 6] = ph2d_fall_$k - clk_rise_$k
  let delays[10*slot + 7] = ph1_rise_$k - clk_rise_$k
  let delays[10*slot + 8] = ph1d_rise_$k - clk_rise_$k
  let delays[10*slot + 9] = ph1db_fall_$k - clk_rise_$k
  let slot = slot + 1
end
let gap_ns = vecmin(gaps)*1e9
let edge_delay_ns = vecmax(delays)*1e9
echo "gap_ns = $&gap_ns"
echo "edge_delay_ns = $&edge_delay_ns"
.endc

.end
