danpi comparator for the model: decision time against overdrive, integration time

.include benches/comparator_fixture.spice
.include benches/comparator_offset.spice

.save v(xdut.ramp_p) v(xdut.ramp_n) v(xdut.latch_p) v(xdut.latch_n)

.control
* Time decisions at 100 mV, 1 mV and 30 uV beyond the offset, both signs
* Each run has its own measure names, so a decision that never comes leaves
* its name undefined and the run is void.
let index = 0
foreach overdrive 1e-1 1e-3 3e-5
  let input = offset + $overdrive
  alterparam vdiff = $&input
  alterparam dinit = 0
  reset
  tran 0.2n 90n
  let half = v(vdda)[0]/2
  let supply = v(vdda)[0]
  meas tran up_$&index trig v(clk) val=$&half rise=1 targ v(d) val=$&half rise=last
  let decision = 1e9*up_$&index
  echo "decision_up_$&index = $&decision"
  let input = offset - $overdrive
  alterparam vdiff = $&input
  alterparam dinit = $&supply
  reset
  tran 0.2n 90n
  let half = v(vdda)[0]/2
  meas tran down_$&index trig v(clk) val=$&half rise=1 targ v(d) val=$&half fall=last
  let decision = 1e9*down_$&index
  echo "decision_down_$&index = $&decision"
  let index = index + 1
end

* Find where the input stage stops integrating at 1 mV
* The latch outputs part by a tenth of VDDA once regeneration has taken over,
* and the mean of the ramp nodes at that instant is the point at which the
* input stage is held for the noise analysis.
let input = offset + 1e-3
alterparam vdiff = $&input
alterparam dinit = 0
reset
tran 0.2n 90n
let half = v(vdda)[0]/2
let parting = 0.1*v(vdda)[0]
let separation = abs(v(xdut.latch_p) - v(xdut.latch_n))
let ramp = (v(xdut.ramp_p) + v(xdut.ramp_n))/2
meas tran clock_edge when v(clk)=$&half rise=1
meas tran regeneration when separation=$&parting rise=1
meas tran ramp_trip find ramp at=$&regeneration
let integration_ns = 1e9*(regeneration - clock_edge)
echo "integration_ns = $&integration_ns"
echo "ramp_trip_v = $&ramp_trip"
.endc

.end
