jackdaw-edge model_pa: preamplifier pulse, rest level and noise for the model fit
* ------------------------------------------------------------------------------------------
* model_pa.sp  preamplifier run of the model fit
* ------------------------------------------------------------------------------------------

* Run by model/fit.py in the run folder, which holds signoff's header and cell netlist.
.include header.spice
.include cells.spice
.include benches/sipm.inc
.include spice/wires/jd_pad_wires.spice
.include spice/wires/jd_cmp_wires.spice

.param npe = 1

* ---- supply, bias and sensor --------------------------------------------------------------
Vdd     vdd  0  {vdd}
Ven     en   0  {vdd}
Xiref   vdd  iref  jd_iref
Xbias   vdd  0  iref  en  vbp  vbpc  vbn  jd_bias
Xsipm   in   jd_sipm  npe={npe} t0=20n

* ---- core and its loads -------------------------------------------------------------------
Xcore   vdd  0  vdd  0  0  0  in  en  rep  ref  arm  hit  trig  vbp  vbpc  copy  jd_core
Xwin    in   0  jd_pad_wires
Xwcmp   0    0    arm  hit  trig  jd_cmp_wires
Varm    arm  0  {vdd}
Ctrig   trig 0  50f

* The 30 and 100 pe runs turn the clamp on, so the copy drives a replica of jd_tot's input,
* its diode and 2 uA standing sink, as in the share run.
XMcopy  copy  copy  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=400 l=1   nf=20  ad=58.0 as=63.8 pd=405.8 ps=446.38
XMcsb   copy  vbn   0     0     sky130_fd_pr__nfet_01v8     w=10  l=8           ad=2.9  as=2.9  pd=20.58 ps=20.58

* REF as the DAC presents it, R_th and C_ref, set 35 mV (about 0.5 pe) below PA's rest once
* the operating point gives it
Vref    refsrc 0  0.8
Rref    refsrc ref  9k
Cref    ref  0  2p

* .noise needs an input source with an AC value; only the output noise is used
Vnref   nref 0  dc 0 ac 1
Rnref   nref 0  1k

.control
setplot const
let pa_rest = 0
let rep_rest = 0
let ref_level = 0
let pa_noise = 0

* ---- rest level and noise at PA -------------------------------------------------------
alterparam npe = 0
reset
op
let pa_rest = v(xcore.pa)
let rep_rest = v(rep)
let ref_level = pa_rest - 0.035
alter vref dc = $&ref_level
op
noise v(xcore.pa) vnref dec 20 10k 10G
let pa_noise = onoise_total
echo "pa_rest = $&pa_rest"
echo "rep_rest = $&rep_rest"
echo "pa_noise = $&pa_noise"

* ---- one pe -----------------------------------------------------------------------------
alterparam npe = 1
reset
alter vref dc = $&ref_level
save v(xcore.pa)
tran 5p 80n
wrdata pa_1pe.txt v(xcore.pa)

* ---- 30 and 100 pe, for the swing, the slow recovery and the IN clamp ----------------------
foreach size 30 100
  alterparam npe = $size
  reset
  alter vref dc = $&ref_level
  save v(xcore.pa)
  tran 10p 300n 0 50p
  wrdata pa_{$size}pe.txt v(xcore.pa)
end
.endc
.end
