danpi integrator for the model: one share, settling, reset and phase 1 delay

.include benches/integrator_share.spice

* ph1 rises this long after clk, so the comparator starts late by as much
.control
meas tran clock_rise when v(xa.clk)=$&half rise=2
meas tran ph1_rise when v(xa.ph1)=$&half rise=2
let ph1_delay_ns = 1e9*(ph1_rise - clock_rise)
echo "ph1_delay_ns = $&ph1_delay_ns"
.endc

.end
