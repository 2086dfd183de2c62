* ------------------------------------------------------------------------------------------
* trip.inc  DC trip points of the channel at a list of codes
* ------------------------------------------------------------------------------------------
*
* Needs code.inc, search.inc, a DC current source Itrip into IN, and the const vector
* trip_codes. Leaves trip_mv, the fall of PA from its rest level at which HIT rises, one
* entry for each code. A current into IN moves PA by about Rf per amp, about 20 uA a pe,
* and one code moves the trip by about 1 uA. Each trip is found by bisection to 50 nA or
* finer (0.0025 pe, a fortieth of the trim row's 0.1 pe):
* - the first code over -40 uA to 60 uA (about -2 to 3 pe), 11 steps;
* - each later code in a window from the trip before it, 2 uA per code of difference plus
*   1 uA on each side, 7 to 9 steps.
* Should a trip land within two resolutions of its window's edge, that code is bisected
* again over the full range, so a window never decides a trip. A trip within two resolutions
* of the full range's edge was not found: the bench says so, and that code's trip_mv is set
* to 1e6 mV, so that every figure made from it fails its row. Each operating point here
* needs gmin stepping (design notes, 2.16), so the step count sets the bench's time.

.control
setplot const
let trip_count = length(trip_codes)
let trip_mv = vector(trip_count)
let trip_ua = vector(trip_count)
let trip_index = 0
let pa_rest_dc = 0
let code_run = 0
let code_before = 0
let low = 0
let high = 0
let window_low = 0
let window_high = 0
let middle = 0
let width = 0
let steps = 0
let step = 0
let pass = 0
let resolution = 50n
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

  * pass 0 searches the window (the full range for the first code), pass 1 the full range
  let pass = 0
  if trip_index eq 0
    let pass = 1
  end
  let window_low = -40u
  let window_high = 60u
  if pass eq 0
    let window_low = trip_ua[trip_index - 1] - 1u
    let window_high = trip_ua[trip_index - 1] + 1u
    if code_run > code_before
      let window_high = window_high + 2u*(code_run - code_before)
    else
      let window_low = window_low - 2u*(code_before - code_run)
    end
  end
  while pass < 2
    let low = window_low
    let high = window_high
    let width = window_high - window_low
    let steps = 0
    while width > resolution
      let width = width/2
      let steps = steps + 1
    end
    let step = 0
    while step < steps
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
    let pass = pass + 1
    if pass eq 1
      if (middle - window_low) < 2*resolution
        let pass = 1
      else
        if (window_high - middle) < 2*resolution
          let pass = 1
        else
          let pass = 2
        end
      end
      if pass eq 1
        echo "trip window missed at code $&code_run; full range follows"
        let window_low = -40u
        let window_high = 60u
      end
    end
  end
  alter itrip = $&middle
  op
  let trip_ua[trip_index] = middle
  let trip_mv[trip_index] = 1000*(pa_rest_dc - v(xafe.xcore.pa))
  if (middle - (-40u)) < 2*resolution
    echo "trip not found at code $&code_run: HIT high down to -40 uA"
    let trip_mv[trip_index] = 1e6
  end
  if (60u - middle) < 2*resolution
    echo "trip not found at code $&code_run: HIT low up to 60 uA"
    let trip_mv[trip_index] = 1e6
  end
  alter itrip = 0
  let code_before = code_run
  let trip_index = trip_index + 1
end
.endc
