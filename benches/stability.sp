jackdaw-edge stability: loop gain of the preamplifier and the replica by the Tian probe
* ------------------------------------------------------------------------------------------
* stability.sp  loop gain of jd_pa and jd_parep by the Tian probe
* ------------------------------------------------------------------------------------------
.include benches/sipm.inc
.include spice/jd_pa.spice
.include spice/jd_parep.spice
.include spice/jd_gs.spice
.include spice/jd_cmp.spice
.include spice/wires/jd_pa_wires.spice
.include spice/wires/jd_parep_wires.spice
.include spice/wires/jd_gs_wires.spice
.include spice/wires/jd_cmp_core_wires.spice
.include spice/wires/jd_dac_wires.spice

* ---- supplies and bias ------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Ven    en     0  {vdd}
Xi     vdd    iref  jd_iref
Xb     vdd    0     iref  en  vbp  vbpc  vbn  jd_bias

* ---- preamplifier loop ------------------------------------------------------------------

* The loop opens between the feedback resistor (fb, driving side) and the input gate (in).
* The sensor and the input wiring stay on the gate side, as at the pin.
Xs     in     jd_sipm  npe=0
Xpa    vdd    0  0  0  in  fb  pa  vbp  vbpc  copy  jd_pa_amp
Xwpa   in     pa  0  jd_pa_wires
Vpa    in     fb  dc 0 ac 1
Ipa    0      fb  dc 0 ac 0

* copy idle, no mirror needed
Rcopy  copy   vdd   1meg

* ---- loads: gain stage, comparator and DAC at code 16 ------------------------------------
Xgs    vdd    0  pa  ref  gp  gn  vbp  jd_gs
Xwgs   0      ref  gp  gn  jd_gs_wires
Xcmp   vdd    0  vdd  0  gp  gn  vdd  0  hit  trig  vbp  c1p  c1n  jd_cmp
Xwcmp  0      c1p  c1n  jd_cmp_core_wires
Vd     dhigh  0  {vdd}
Xdac   vdd    0  0  rep  ref  0  0  0  0  dhigh  0  dhigh  vbn  vbp  jd_dac
Xwdac  0      rep  ref  0  0  0  0  dhigh  0  jd_dac_wires

* ---- replica loop -----------------------------------------------------------------------
* The gate's wiring stays on the gate side (gr), as at the preamplifier.
Xrep   vdd    0  0  gr  fr  rep  vbp  vbpc  jd_parep_amp
Xwrep  rep    0  jd_parep_wires
Xwrg   gr     0  jd_parep_gate_wires
Vrep   gr     fr  dc 0 ac 1
Irep   0      fr  dc 0 ac 0


.control
set num_threads=1
save fb fr vpa#branch vrep#branch

* ---- voltage injection ------------------------------------------------------------------
ac dec 40 10k 10g
let vx_pa = v(fb)
let ix_pa = i(vpa)
let vx_rep = v(fr)
let ix_rep = i(vrep)

* ---- current injection ------------------------------------------------------------------
alter vpa ac = 0
alter vrep ac = 0
alter ipa ac = 1
alter irep ac = 1
ac dec 40 10k 10g

* Tv is the voltage return ratio, Ti the current return ratio, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_pa = -ac1.vx_pa/(ac1.vx_pa + 1)
let ti_pa = -(1 + i(vpa))/i(vpa)
let t_pa = (tv_pa*ti_pa - 1)/(tv_pa + ti_pa + 2)
let tv_rep = -ac1.vx_rep/(ac1.vx_rep + 1)
let ti_rep = -(1 + i(vrep))/i(vrep)
let t_rep = (tv_rep*ti_rep - 1)/(tv_rep + ti_rep + 2)

* ---- phase margin -----------------------------------------------------------------------
* A loop whose gain never falls through 1 voids the run at its meas. One whose
* low-frequency loop gain is not above 1 prints no margin, so its row fails as unmeasured.
let mag_pa = mag(t_pa)
let mag_rep = mag(t_rep)
let ph_pa = 180/pi*cph(t_pa)
let ph_rep = 180/pi*cph(t_rep)
let dc_pa = real(t_pa[0])
let dc_rep = real(t_rep[0])
meas ac f_pa when mag_pa=1 fall=last
meas ac f_rep when mag_rep=1 fall=last
if f_pa > 0 and dc_pa > 1
  meas ac ph_cross_pa find ph_pa at=f_pa
  let pm_preamp_deg = 180 + ph_cross_pa
  echo "pm_preamp_deg = $&pm_preamp_deg"
end
if f_rep > 0 and dc_rep > 1
  meas ac ph_cross_rep find ph_rep at=f_rep
  let pm_replica_deg = 180 + ph_cross_rep
  echo "pm_replica_deg = $&pm_replica_deg"
end
let loop_dc_preamp = dc_pa
let loop_dc_replica = dc_rep
let fc_preamp_mhz = f_pa*1e-6
let fc_replica_mhz = f_rep*1e-6
echo "loop_dc_preamp = $&loop_dc_preamp"
echo "loop_dc_replica = $&loop_dc_replica"
echo "fc_preamp_mhz = $&fc_preamp_mhz"
echo "fc_replica_mhz = $&fc_replica_mhz"

* ---- preamplifier loop curve ------------------------------------------------------------
set loop_plot = $curplot
setplot new
let frequency_hz = real({$loop_plot}.frequency)
let gain_db = db({$loop_plot}.t_pa)
let phase_deg = {$loop_plot}.ph_pa
setscale frequency_hz
set wr_singlescale
set wr_vecnames
wrdata loop_preamp.txt gain_db phase_deg
.endc
.end
