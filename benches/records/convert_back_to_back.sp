danpi two conversions back to back at -0.45 V, 10 MHz

.param vin=-0.45
.param tclk=100n
.include benches/convert_common.spice

* Run through a second whole conversion
.param tstop={519*tclk}

.control
* read the code over the middle of the second valid pulse
let code_first = code
let later = high * (time gt valid_rise + 2*tclk_s)
let second_rise = vecmin(time + 1 - later)
let window = (time gt second_rise + tclk_s/4) * (time lt second_rise + 3*tclk_s/4)
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
  let level = mean(v($bit)*window)/mean(window)
  let code = code + weight*(level gt threshold)
  let weight = 2*weight
end
echo "code_first = $&code_first"
echo "code = $&code"
.endc

.end
