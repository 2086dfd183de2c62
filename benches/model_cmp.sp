jackdaw-edge model_cmp: gain stage and comparator, trip level and delay against overdrive
* ------------------------------------------------------------------------------------------
* model_cmp.sp  gain-stage and comparator run of the model fit
* ------------------------------------------------------------------------------------------

* Run by model/fit.py in the run folder. PA rests with no pulse, and REF carries the 1 pe
* shape of the preamplifier run (replay.inc, written by the fit), so the gain stage sees
* the same difference signal as in the channel.
.include header.spice
.include cells.spice
.include benches/sipm.inc
.include spice/wires/jd_pad_wires.spice
.include spice/wires/jd_cmp_wires.spice
.include replay.inc

.param ref_base = 0.8
.param amplitude = 0

* ---- supply, bias and quiet sensor --------------------------------------------------------
Vdd     vdd  0  {vdd}
Ven     en   0  {vdd}
Xiref   vdd  iref  jd_iref
Xbias   vdd  0  iref  en  vbp  vbpc  vbn  jd_bias
Xsipm   in   jd_sipm  npe=0 t0=20n

* ---- core and its loads -------------------------------------------------------------------
Xcore   vdd  0  vdd  0  0  0  in  en  rep  ref  arm  hit  trig  vbp  vbpc  copy  jd_core
Xwin    in   0  jd_pad_wires
Xwcmp   0    0    arm  hit  trig  jd_cmp_wires
Varm    arm  0  {vdd}
Ctrig   trig 0  50f

* copy idle, no mirror needed
Rcopy   copy vdd  1meg

* ---- REF drive ----------------------------------------------------------------------------
* shape is the unit pulse (1 V at its peak) from replay.inc
Bref    refsrc 0  V = {ref_base} + {amplitude}*v(shape)
Rref    refsrc ref  50

* .noise needs an input source with an AC value; only the output noise is used
Vnref   nref 0  dc 0 ac 1
Rnref   nref 0  1k

.control
setplot const
let pa_rest = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let trip = 0
let c1_low = 0
let c1_high = 0
let stage_gain = 0
let c1_noise = 0

* ---- trip level of REF with PA at rest --------------------------------------------------
op
let pa_rest = v(xcore.pa)
echo "pa_rest = $&pa_rest"
let low = pa_rest - 0.1
let high = pa_rest + 0.1
while step < 24
  let middle = 0.5*(low + high)
  alterparam ref_base = $&middle
  reset
  op
  if v(hit) > 0.5*v(vdd)
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = 0.5*(low + high)
echo "ref_trip = $&trip"

* ---- gain to the first-stage output and its noise, at the trip --------------------------
let middle = trip - 0.001
alterparam ref_base = $&middle
reset
op
let c1_low = v(xcore.c1p) - v(xcore.c1n)
let middle = trip + 0.001
alterparam ref_base = $&middle
reset
op
let c1_high = v(xcore.c1p) - v(xcore.c1n)
let stage_gain = abs(c1_high - c1_low)/0.002
echo "stage_gain = $&stage_gain"

alterparam ref_base = $&trip
reset
noise v(xcore.c1p, xcore.c1n) vnref dec 20 10k 10G
let c1_noise = onoise_total
echo "c1_noise = $&c1_noise"

* ---- delay against overdrive -------------------------------------------------------------
* REF starts 0.5 pe below the trip and the pulse peaks the overdrive above it. Each delay
* runs from the crossing of the trip to TRIG, and the fall from the recrossing.
setplot const
let threshold = 0.5*pe_peak
let index = 0
let t_cross = 0
let t_trig = 0
let t_recross = 0
let t_release = 0
let delay = 0
let fall = 0
foreach overdrive 0.005 0.01 0.02 0.05 0.15 0.3
  let base = trip - threshold
  let peak = threshold + $overdrive
  alterparam ref_base = $&base
  alterparam amplitude = $&peak
  reset
  save v(refsrc) v(trig) v(vdd)
  tran 5p 60n
  let half = 0.5*v(vdd)[0]
  let t_cross = -1
  let t_trig = -1
  let t_recross = -1
  let t_release = -1
  meas tran t_cross when v(refsrc)=$&trip rise=1
  meas tran t_trig when v(trig)=$&half rise=1
  meas tran t_recross when v(refsrc)=$&trip fall=1
  meas tran t_release when v(trig)=$&half fall=1
  if t_cross > 0 and t_trig > t_cross and t_recross > t_cross and t_release > t_recross
    let delay = (t_trig - t_cross)*1e9
    let fall = (t_release - t_recross)*1e9
    let od_mv = 1000*$overdrive
    echo "od_mv_$&index = $&od_mv"
    echo "delay_$&index = $&delay"
    echo "fall_$&index = $&fall"
  end
  let index = index + 1
end
.endc
.end
