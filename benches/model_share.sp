jackdaw-edge model_share: copy charge of the IN clamp against event size for the model fit
* ------------------------------------------------------------------------------------------
* model_share.sp  copy charge from 200 to 5000 pe
* ------------------------------------------------------------------------------------------

* Run by model/fit.py in the run folder, which holds signoff's header and cell netlist. The
* copy pin sees the converter's input as a replica (diode and standing sink), so the share
* of the sensor's charge that reaches it follows C_d, Rf and the clamp as in the channel.
.include header.spice
.include cells.spice
.include benches/sipm.inc
.include spice/wires/jd_pad_wires.spice
.include spice/wires/jd_cmp_wires.spice
.include spice/wires/jd_tot_wires.spice

* ---- supply, bias and sensor --------------------------------------------------------------
Vdd     vdd  0  {vdd}
Ven     en   0  {vdd}
Xiref   vdd  iref  jd_iref
Xbias   vdd  0  iref  en  vbp  vbpc  vbn  jd_bias

Vamount amount 0  200
Vshape  shape  0  1
Vstart  start  0  10n
Vpark   park   0  1
Xsipm   in   amount  shape  start  park  jd_sipm_event

* ---- core and its loads -------------------------------------------------------------------
Xcore   vdd  0  vdd  0  0  0  in  en  rep  ref  arm  hit  trig  vbp  vbpc  copy  jd_core
Xwin    in   0  jd_pad_wires
Xwcmp   0    0    arm  hit  trig  jd_cmp_wires
Xwtot   0    0    copy  hit  0     jd_tot_wires
Varm    arm  0  {vdd}
Ctrig   trig 0  50f

* REF 35 mV (about 0.5 pe) below PA's rest through R_th and C_ref, as in the preamplifier run
Vref    refsrc 0  0.8
Rref    refsrc ref  9k
Cref    ref  0  2p

* ---- converter input replica ---------------------------------------------------------------
* jd_tot's copy diode and its 2 uA standing sink on vbn; vcopy meters the core's copy current
Vcopy   load  copy  0
XMdi    load  load  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=400 l=1   nf=20  ad=58.0 as=63.8 pd=405.8 ps=446.38
XMsb    load  vbn   0     0     sky130_fd_pr__nfet_01v8     w=10  l=8           ad=2.9  as=2.9  pd=20.58 ps=20.58

.control
setplot const
let pa_rest = 0
let ref_level = 0
let rest_current = 0
let rest_na = 0
let charge = 0
let in_peak = 0
let done = 0

* ---- rest level and leakage of the copy device ----------------------------------------
op
let pa_rest = v(xcore.pa)
let ref_level = pa_rest - 0.035
alter vref dc = $&ref_level
op
let rest_current = i(vcopy)
let rest_na = 1e9*rest_current
echo "copy_rest_na = $&rest_na"

* ---- events, each from rest -------------------------------------------------------------
* The window ends well after the clamp lets go at 5000 pe; the copy device's own leakage is
* taken off the charge.
foreach event 200 300 500 700 1000 1500 2000 3000 4000 5000
  alter vamount dc = $event
  save i(vcopy) v(in)
  tran 0.2n 600n 0 1n
  let charge = integ(i(vcopy) - rest_current)
  let points = length(charge)
  let copy_pc = 1e12*charge[points-1]
  let in_peak = vecmax(v(in))
  echo copy_{$event}pe_pc = $&copy_pc
  echo in_peak_{$event}pe_v = $&in_peak
  let done = done + 1
end
echo "share_events = $&done"
.endc
.end
