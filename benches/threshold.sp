jackdaw-edge threshold: the smallest 1 ns pulse that fires the channel after its own search
* ------------------------------------------------------------------------------------------
* threshold.sp  DC and pulse thresholds at offsets 10 and 20, and their parts
* ------------------------------------------------------------------------------------------
*
* After the DC baseline search (search.inc), the code is set to baseline + 10 and then
* baseline + 20. At each the bench finds two thresholds:
* - the DC threshold, the fall of PA at which HIT rises under a DC current into IN
*   (trip.inc), in that corner's pe, the 1 pe peak at PA of the same run;
* - the pulse threshold, the smallest 1 ns pulse that gives a TRIG edge, found by bisection
*   on its charge and printed in pe of 160 fC.
* The pulse threshold's distance from the programmed 0.05 pe a code splits into three parts,
* which add up to it exactly:
* - step: the DC threshold's rise from offset 0 to this offset, less 0.05 pe a code;
* - search: the DC threshold at offset 0, which the search leaves within half a step of zero;
* - comparator: the pulse threshold less the DC threshold, what a 1 ns pulse loses at small
*   overdrive.

.include benches/afe.inc
.include benches/code.inc

Ven     enin 0  {vdd}
Itrip   0    in  dc 0

* The pulse's size, onset and shape are DC sources, so .control moves them by alter with
* no reset. shape 0 is the 1 ns pulse; the trailing probe pulse sits far outside the run.
Vamount amount 0  dc 0
Vshape  shape  0  dc 0
Vstart  start  0  dc 3n
Vprobe  probe  0  dc 1
Xsipm   in   amount shape start probe  jd_sipm_event

* curve = 1 adds offsets 2, 5, 15, 25 and 30 and writes every offset's thresholds to
* threshold_curve.txt, for the datasheet
.param curve = 0
Vcurve  curve_on 0 dc {curve}

.include benches/search.inc

* ---- offsets and their DC thresholds ------------------------------------------------------
.control
setplot const
let curve_mode = 0
op
let curve_mode = v(curve_on) gt 0.5
setplot const
let offset_count = 2
let at_10 = 0
let at_20 = 1
if curve_mode
  let offset_count = 7
  let at_10 = 2
  let at_20 = 4
end
let offsets = vector(offset_count)
let trip_codes = vector(offset_count + 1)
let trip_codes[0] = baseline
let index = 0
while index < offset_count
  if curve_mode
    let offsets[index] = 5*index + 2*(index eq 0)
  else
    let offsets[index] = 10 + 10*index
  end
  let trip_codes[index + 1] = baseline + offsets[index]
  let index = index + 1
end
.endc

.include benches/trip.inc

.control
setplot const
let half = 0.5*supply
let pe_mv = 0
let pulse_pe = 0*vector(offset_count)
let run_index = 0
let code_run = 0
let low = 0
let high = 0
let middle = 0
let fired = 0
let step = 0
let bracket = 1
let offset_now = 0
let dc_now = 0
let pulse_now = 0

* ---- that corner's pe ---------------------------------------------------------------------
* The 1 pe peak at PA from a transient, at the code of the first offset
let code_run = trip_codes[1]
let bit = 0
foreach source vc0 vc1 vc2 vc3 vc4 vc5
  let level = supply*(floor(code_run/2^bit) - 2*floor(code_run/2^(bit+1)))
  alter $source = $&level
  let bit = bit + 1
end
alter itrip = 0
alter vamount dc = 1
save v(xafe.xcore.pa) v(trig)
tran 10p 18n
let pe_mv = 1000*(v(xafe.xcore.pa)[0] - vecmin(v(xafe.xcore.pa)))
setplot const

* ---- pulse thresholds -------------------------------------------------------------------
* Bisection on the charge from 0.02 pe to 0.1 pe a code plus 0.3 pe, 11 steps (resolution
* below 0.002 pe at offset 20). A pulse fires when TRIG crosses half the supply anywhere in
* the 15 ns after its onset. Should the lower end fire or the upper end stay quiet, the
* threshold was not bracketed: the bench says so and prints 1e6, which fails its rows.
while run_index < offset_count
  let code_run = trip_codes[run_index + 1]
  if code_run > 63
    let code_run = 63
  end
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = supply*(floor(code_run/2^bit) - 2*floor(code_run/2^(bit+1)))
    alter $source = $&level
    let bit = bit + 1
  end
  let low = 0.02*offsets[run_index]
  let high = 0.1*offsets[run_index] + 0.3
  let bracket = 1
  foreach end_point 0 1
    if $end_point eq 0
      let middle = low
    else
      let middle = high
    end
    alter vamount dc = $&middle
    save v(trig)
    tran 10p 18n
    let fired = vecmax(v(trig)) gt half
    setplot const
    if $end_point eq 0
      if fired
        let bracket = 0
      end
    else
      if fired eq 0
        let bracket = 0
      end
    end
  end
  let step = 0
  while step < 11
    let middle = 0.5*(low + high)
    alter vamount dc = $&middle
    save v(trig)
    tran 10p 18n
    let fired = vecmax(v(trig)) gt half
    setplot const
    if fired
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let pulse_pe[run_index] = 0.5*(low + high)
  if bracket eq 0
    let offset_now = offsets[run_index]
    echo "pulse threshold not bracketed at offset $&offset_now"
    let pulse_pe[run_index] = 1e6
  end
  let run_index = run_index + 1
end

* ---- thresholds and their parts -----------------------------------------------------------
let dc_pe = trip_mv/pe_mv
let search_pe = dc_pe[0]
echo "baseline_code = $&baseline"
echo "pe_mv = $&pe_mv"
echo "search_pe = $&search_pe"
if curve_mode
  echo "offset dc_pe pulse_pe" > threshold_curve.txt
  let index = 0
  while index < offset_count
    let offset_now = offsets[index]
    let dc_now = dc_pe[index + 1]
    let pulse_now = pulse_pe[index]
    echo "$&offset_now $&dc_now $&pulse_now" >> threshold_curve.txt
    let index = index + 1
  end
end
let dc_10_pe = dc_pe[at_10 + 1]
let dc_20_pe = dc_pe[at_20 + 1]
let step_pe = (dc_20_pe - search_pe)/20
let pulse_10_pe = pulse_pe[at_10]
let pulse_20_pe = pulse_pe[at_20]
let step_part_10_pe = dc_10_pe - search_pe - 0.5
let step_part_20_pe = dc_20_pe - search_pe - 1.0
let comparator_part_10_pe = pulse_10_pe - dc_10_pe
let comparator_part_20_pe = pulse_20_pe - dc_20_pe
echo "step_pe = $&step_pe"
echo "dc_10_pe = $&dc_10_pe"
echo "dc_20_pe = $&dc_20_pe"
echo "pulse_10_pe = $&pulse_10_pe"
echo "pulse_20_pe = $&pulse_20_pe"
echo "step_part_10_pe = $&step_part_10_pe"
echo "step_part_20_pe = $&step_part_20_pe"
echo "comparator_part_10_pe = $&comparator_part_10_pe"
echo "comparator_part_20_pe = $&comparator_part_20_pe"
.endc
.end
