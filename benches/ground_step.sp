jackdaw-edge ground_step: VSS stepped against the sensor's ground at the 0.5 pe code
* ------------------------------------------------------------------------------------------
* ground_step.sp  VSS steps against VSSIN, quiet and before pulses
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc
.include benches/search.inc

* ---- timing -----------------------------------------------------------------------------
.param pulse_start  = 1.4u
.param pulse_period = 200n
.param small_count  = 4
.csparam pulse_start  = {pulse_start}
.csparam pulse_period = {pulse_period}
.csparam small_count  = {small_count}

* ---- sensor -----------------------------------------------------------------------------
* Four pulses of 0.25 pe, then four of 0.8 pe. Nothing arrives during the quiet steps.
Ven     enin 0  {vdd}
Xsipm   in   jd_sipm_train  tstart={pulse_start} period={pulse_period} n1={small_count} a1=0.25 a2=0.8 ntot=8

.control
setplot const
let code_run = baseline + 10
alterparam code = $&code_run
reset

* ---- VSS waveform -----------------------------------------------------------------------
* Every step leaves 0, holds its level for half a period and returns with a 0.5 ns edge, so
* each return is a step of the opposite sign. Quiet steps start at 100 ns, one a period.
* A pulsed step starts 2 or 5 ns (its lead) before the peak of its pulse.
compose quiet_levels  values 2m (-2m) 5m (-5m) 10m (-10m)
compose pulsed_levels values 10m 10m (-10m) (-10m) 10m 10m (-10m) (-10m)
compose pulsed_leads  values 2n 5n 2n 5n 2n 5n 2n 5n
let quiet_count = length(quiet_levels)
let pulse_count = length(pulsed_levels)
let edge = 0.5n
let hold = pulse_period/2
let wave = 0*vector(8*(quiet_count + pulse_count) + 2)
let point = 2
let entry = 0
while entry < quiet_count + pulse_count
  if entry < quiet_count
    let start = 100n + entry*pulse_period
    let target = quiet_levels[entry]
  else
    let pulse = entry - quiet_count
    let start = pulse_start + pulse*pulse_period - pulsed_leads[pulse]
    let target = pulsed_levels[pulse]
  end
  let wave[point]   = start
  let wave[point+2] = start + edge
  let wave[point+3] = target
  let wave[point+4] = start + hold
  let wave[point+5] = target
  let wave[point+6] = start + hold + edge
  let point = point + 8
  let entry = entry + 1
end
alter @vvss[pwl] = wave

* ---- transient --------------------------------------------------------------------------
* A 100 ps ceiling resolves the TRIG pulses (about a nanosecond wide at 0.8 pe) and keeps
* the run short, and the 0.5 ns edges are breakpoints of the PWL.
let tstop = pulse_start + (pulse_count - 0.5)*pulse_period
save v(trig) v(vdd) v(xafe.xcore.pa) v(xafe.ref)
tran 100p $&tstop 0 100p

* ---- rising TRIG edges ------------------------------------------------------------------
let high = v(trig) gt 0.5*v(vdd)
let points = length(high)
let step_up = high[1,points-1] - high[0,points-2]
let rising = (step_up + abs(step_up))/2
let later = time[1,points-1]

* ---- quiet steps ------------------------------------------------------------------------
let quiet_end = pulse_start - pulse_period/2
let false_edges = floor(mean(rising*(later lt quiet_end))*(points-1) + 0.5)
let gap = v(xafe.xcore.pa) - v(xafe.ref)
let pa_ref_move_mv = 1000*(gap[0] - vecmin(gap + 10*(time ge quiet_end)))

* ---- pulsed steps -----------------------------------------------------------------------
* Each pulse owns one period centred on it, which holds its step and the return.
let edges_0p25pe = 0
let misses_0p8pe = 0
let pulse = 0
while pulse < pulse_count
  let centre = pulse_start + pulse*pulse_period
  let inside = (later ge centre - pulse_period/2) * (later lt centre + pulse_period/2)
  let count = floor(mean(rising*inside)*(points-1) + 0.5)
  if pulse < small_count
    let edges_0p25pe = edges_0p25pe + count
  else
    if count ne 1
      let misses_0p8pe = misses_0p8pe + 1
    end
  end
  let pulse = pulse + 1
end

echo "false_edges = $&false_edges"
echo "pa_ref_move_mv = $&pa_ref_move_mv"
echo "edges_0p25pe = $&edges_0p25pe"
echo "misses_0p8pe = $&misses_0p8pe"
.endc
.end
