jackdaw-edge blk_pa: preamplifier and replica at one photoelectron
* ------------------------------------------------------------------------------------------
* pa.sp  preamplifier and replica at one photoelectron
* ------------------------------------------------------------------------------------------
.include benches/sipm.inc
.include spice/jd_pa.spice
.include spice/jd_parep.spice
.include spice/wires/jd_pa_wires.spice
.include spice/wires/jd_parep_wires.spice

* ---- supplies and bias ------------------------------------------------------------------
Vdd    vdd    0  {vdd}

* own supply sources, so each block's current can be read
Vdpa   vdpa   0  {vdd}
Vdrep  vdrep  0  {vdd}
Ven    en     0  {vdd}
Xi     vdd    iref  jd_iref
Xb     vdd    0     iref  en  vbp  vbpc  vbn  jd_bias

* ---- preamplifier -----------------------------------------------------------------------
Xs     in     jd_sipm  npe=1  t0=10n
Xpa    vdpa   0  0  0  in  pa  vbp  vbpc  copy  jd_pa
Xwpa   in     pa  0  jd_pa_wires

* copy idle, no mirror needed
Rcopy  copy   vdpa  1meg

* gain-stage input, assumed until jd_gs is sized
Cgs    pa     0  60f

* ---- replica ----------------------------------------------------------------------------
Xrep   vdrep  0  0  rep  vbp  vbpc  jd_parep
Xwrep  rep    0  jd_parep_wires

* gain-stage input on the REF side, assumed as at PA
Cgsr   rep    0  60f

* DAC standing draw, 47 units of about 0.4 uA
XMsink rep    vbn  0  0  sky130_fd_pr__nfet_01v8  w=48 l=4 nf=8  ad=6.96 as=8.7 pd=50.32 ps=62.9

* noise analysis reference, connected to nothing
Vref   ref    0  dc 0 ac 1

.control
set num_threads=1

* ---- operating point --------------------------------------------------------------------
op
let pa_dc = v(pa)
let rep_dc = v(rep)
let i_pa_ma = -i(vdpa)*1e3
let i_rep_ma = -i(vdrep)*1e3
let i_bias_ma = -i(vdd)*1e3

* margins above V_dsat
let vsd_ld = v(vdpa) - v(xpa.xamp.src)
let vsd_cas = v(xpa.xamp.src) - v(pa)
let m_pa_load = 1e3*(vsd_ld - @m.xpa.xamp.xmld.msky130_fd_pr__pfet_01v8[vdsat])
let m_pa_cascode = 1e3*(vsd_cas - @m.xpa.xamp.xmcas.msky130_fd_pr__pfet_01v8[vdsat])
let m_pa_input = 1e3*(v(pa) - @m.xpa.xamp.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vsd_rld = v(vdrep) - v(xrep.xamp.src)
let vsd_rcas = v(xrep.xamp.src) - v(rep)
let m_rep_load = 1e3*(vsd_rld - @m.xrep.xamp.xmld.msky130_fd_pr__pfet_01v8[vdsat])
let m_rep_cascode = 1e3*(vsd_rcas - @m.xrep.xamp.xmcas.msky130_fd_pr__pfet_01v8[vdsat])
let gm_ms = @m.xpa.xamp.xmin.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let gm_load_ms = @m.xpa.xamp.xmld.msky130_fd_pr__pfet_01v8[gm]*1e3
let ro_kohm = 1e-3/(@m.xpa.xamp.xmin.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xpa.xamp.xmcas.msky130_fd_pr__pfet_01v8[gds]/(@m.xpa.xamp.xmcas.msky130_fd_pr__pfet_01v8[gm]/@m.xpa.xamp.xmld.msky130_fd_pr__pfet_01v8[gds]))
let i_sink_ua = @m.xmsink.msky130_fd_pr__nfet_01v8[id]*1e6

echo "pa_dc = $&pa_dc"
echo "rep_dc = $&rep_dc"
let rep_offset_mv = (rep_dc - pa_dc)*1e3
echo "rep_offset_mv = $&rep_offset_mv"
echo "i_pa_ma = $&i_pa_ma"
echo "i_rep_ma = $&i_rep_ma"
echo "i_sink_ua = $&i_sink_ua"
echo "gm_ms = $&gm_ms"
echo "gm_load_ms = $&gm_load_ms"
echo "ro_kohm = $&ro_kohm"
echo "margin_pa_load_mv = $&m_pa_load"
echo "margin_pa_cascode_mv = $&m_pa_cascode"
echo "margin_pa_input_mv = $&m_pa_input"
echo "margin_rep_load_mv = $&m_rep_load"
echo "margin_rep_cascode_mv = $&m_rep_cascode"

* ---- one photoelectron ------------------------------------------------------------------
save pa
tran 5p 60n
let pa_base = -1
let pa_min = -1
let t10 = -1
let t90 = -1
let t50 = -1
let pa_slope = 1
meas tran pa_base avg v(pa) from=2n to=6n
meas tran pa_min min v(pa) from=6n to=60n
let pa_peak = pa_base - pa_min
let lvl10 = pa_base - 0.1*pa_peak
let lvl50 = pa_base - 0.5*pa_peak
let lvl90 = pa_base - 0.9*pa_peak
meas tran t10 when v(pa)=lvl10 fall=1
meas tran t90 when v(pa)=lvl90 fall=1
meas tran t50 when v(pa)=lvl50 fall=1
let dpa = deriv(v(pa))
meas tran pa_slope find dpa at=t50
let pa_peak_mv = pa_peak*1e3
let pa_rise_ns = (t90 - t10)*1e9
let pa_slope_mvns = -pa_slope*1e-6
if t10 < 0 or t90 < 0
  let pa_rise_ns = -1
end
if t50 < 0
  let pa_slope_mvns = 0
end
echo "pa_peak_mv = $&pa_peak_mv"
echo "pa_rise_ns = $&pa_rise_ns"
echo "pa_slope_mvns = $&pa_slope_mvns"

* ---- output noise -----------------------------------------------------------------------
save all
noise v(pa) vref dec 20 10k 10G 1
setplot noise2
let pa_noise_mv = onoise_total*1e3
let noise_input_mv = onoise_total.m.xpa.xamp.xmin.msky130_fd_pr__nfet_01v8_lvt*1e3
let noise_load_mv = onoise_total.m.xpa.xamp.xmld.msky130_fd_pr__pfet_01v8*1e3
let noise_cascode_mv = onoise_total.m.xpa.xamp.xmcas.msky130_fd_pr__pfet_01v8*1e3
let noise_rf_mv = onoise_total_r.xpa.xamp.xrf.rbody_thermal*1e3
echo "pa_noise_mv = $&pa_noise_mv"
echo "noise_input_mv = $&noise_input_mv"
echo "noise_load_mv = $&noise_load_mv"
echo "noise_cascode_mv = $&noise_cascode_mv"
echo "noise_rf_mv = $&noise_rf_mv"
.endc
.end
