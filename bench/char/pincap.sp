* Input pin capacitance of {cell} by AC analysis: each copy holds one input pin on VIN_k (DC point
* + AC 1 V); the DC points step from 0 to the pin's supply in {steps} steps, an AC analysis at
* each (ixshift/sim/procedures/pincap.py averages -Im(I) / (2 pi f) over the swing).
{copies}
.control
let n = 0
while n <= {steps}
{loop}
  let n = n + 1
end
.endc
.end
