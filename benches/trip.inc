* ------------------------------------------------------------------------------------------
* trip.inc  DC trip points of the channel at a list of codes
* ------------------------------------------------------------------------------------------
*
* Needs code.inc, search.inc, a DC current source Itrip into IN, and the const vector
* trip_codes. Leaves trip_mv, the fall of PA from its rest level at which HIT rises, one
* entry for each code. A current into IN moves PA by about Rf per amp; bisection between
* -40 uA and 60 uA (about -2 to 3 pe) in 16 steps resolves 1.5 nA.

.control
setplot const
let trip_count = length(trip_codes)
let trip_mv = vector(trip_count)
let trip_index = 0
let pa_rest_dc = 0
let code_run = 0
let low = 0
let high = 0
let middle = 0
alter itrip = 0
op
let pa_rest_dc = v(xafe.xcore.pa)
while trip_index < trip_count
  let code_run = trip_codes[trip_index]
  if code_run > 63
    let code_run = 63
  end
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = supply*(floor(code_run/2^bit) - 2*floor(code_run/2^(bit+1)))
    alter $source = $&level
    let bit = bit + 1
  end

  let low = -40u
  let high = 60u
  let step = 0
  while step < 16
    let middle = 0.5*(low + high)
    alter itrip = $&middle
    op
    if v(hit) > 0.5*supply
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let middle = 0.5*(low + high)
  alter itrip = $&middle
  op
  let trip_mv[trip_index] = 1000*(pa_rest_dc - v(xafe.xcore.pa))
  alter itrip = 0
  let trip_index = trip_index + 1
end
.endc
