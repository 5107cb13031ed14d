* danpi comparator offset search

.control
set num_threads=1

* Bisect the offset
* The bracket is not symmetric about zero, so no step applies exactly zero.
setplot const
let low = -20e-3
let high = 21e-3
let iteration = 0
while iteration < 14
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 0.2n 90n
  let last = length(v(d)) - 1
  let decided_high = v(d)[last] gt v(vdda)[last]/2
  if decided_high
    let high = middle
  else
    let low = middle
  end
  destroy all
  let iteration = iteration + 1
end
let offset = (low + high)/2
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"
.endc
