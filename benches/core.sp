jackdaw-edge core: preamplifier against its replica at rest
* ------------------------------------------------------------------------------------------
* core.sp  PA against REP, DAC at code 16
* ------------------------------------------------------------------------------------------

.include spice/jd_dac.spice
.include spice/jd_bias.spice
.include benches/sipm.inc

* ---- supplies and bias ------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Ven     en    0  {vdd}
Xiref   vdd   iref  jd_iref
Xbias   vdd   0  iref  en  vbp  vbpc  vbn  jd_bias

* ---- DAC at code 16, ARM low --------------------------------------------------------------
Vd4     d4    0  {vdd}
Xdac    vdd   0  0  rep  ref  0  0  0  0  d4  0  0  vbn  vbp  jd_dac

* ---- core with the sensor at rest ---------------------------------------------------------
Xs      in    jd_sipm  npe=0
Xcore   vdd   0  vdd  0  0  0  in  en  rep  ref  0  hit  trig  vbp  vbpc  copy  jd_core
Chit    hit   0  15f
Ctrig   trig  0  65f

* copy idle, no mirror needed
Rcopy   copy  vdd  1meg

.control
op
let pa_rep_mv = 1000*abs(v(xcore.pa) - v(rep))
let supply_ma = -1000*i(vdd)
echo "pa_rep_mv = $&pa_rep_mv"
echo "supply_ma = $&supply_ma"
.endc
.end
