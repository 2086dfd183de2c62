jackdaw-edge trigger: one photoelectron at the 0.5 pe code
* ------------------------------------------------------------------------------------------
* trigger.sp  one pe at the 0.5 pe code, TRIG edges
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc
.include benches/search.inc

Ven     enin 0  {vdd}
Xsipm   in   jd_sipm  npe=1 t0=20n

.control
let offset = 10
let code_run = baseline + offset
alterparam code = $&code_run
reset
save v(trig) v(xafe.xcore.pa) v(vdd)
tran 5p 60n

* ---- rising TRIG edges ----------------------------------------------------------------
let high = v(trig) gt 0.5*v(vdd)
let points = length(high)
let step_up = high[1,points-1] - high[0,points-2]
let rising = (step_up + abs(step_up))/2
let edges = floor(mean(rising)*(points-1) + 0.5)

* ---- 1 pe peak at PA and trigger delay ------------------------------------------------
let pa_quiet = v(xafe.xcore.pa)[0]
let pa_peak_mv = 1000*(pa_quiet - vecmin(v(xafe.xcore.pa)))
let half = 0.5*v(vdd)[0]


echo "edges = $&edges"
echo "pa_peak_mv = $&pa_peak_mv"

* the delay is printed only where TRIG fired, so a failed meas cannot leave a stale value
if edges > 0
  meas tran t_trig when v(trig)=$&half rise=1
  let delay_ns = (t_trig - 20n)*1e9
  echo "delay_ns = $&delay_ns"
end
.endc
.end
