danpi comparator offset and decision time

.include benches/comparator_fixture.spice
.include benches/comparator_offset.spice

.control
* Rise 1 mV above the offset
let input = offset + 1e-3
alterparam vdiff = $&input
alterparam dinit = 0
reset
tran 0.2n 90n
let half = v(vdda)[0]/2
let supply = v(vdda)[0]
meas tran decision_up trig v(clk) val=$&half rise=1 targ v(d) val=$&half rise=last
let decision_up_ns = decision_up*1e9
let last = length(v(d)) - 1
let sign_up = v(d)[last] gt half
echo "decision_up_ns = $&decision_up_ns"
echo "sign_up = $&sign_up"

* Fall 1 mV below the offset
let input = offset - 1e-3
alterparam vdiff = $&input
alterparam dinit = $&supply
reset
tran 0.2n 90n
let half = v(vdda)[0]/2
meas tran decision_down trig v(clk) val=$&half rise=1 targ v(d) val=$&half fall=last
let decision_down_ns = decision_down*1e9
let last = length(v(d)) - 1
let sign_down = v(d)[last] lt half
echo "decision_down_ns = $&decision_down_ns"
echo "sign_down = $&sign_down"
.endc

.end
