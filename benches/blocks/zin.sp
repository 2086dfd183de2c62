jackdaw-edge blk_zin: preamplifier input impedance and its sensitivities
* ------------------------------------------------------------------------------------------
* zin.sp  jd_pa alone, Zin sensitivities to gm, Ro and Rf
* ------------------------------------------------------------------------------------------
* Device reads need the schematic, so this block bench judges no row. The input_impedance
* row is the zin bench on the whole core.
.include benches/sipm.inc
.include spice/jd_pa.spice
.include spice/jd_gs.spice
.include spice/wires/jd_pa_wires.spice
.include spice/wires/jd_gs_wires.spice

* ---- supplies and bias ------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Ven    en     0  {vdd}
Xi     vdd    iref  jd_iref
Xb     vdd    0     iref  en  vbp  vbpc  vbn  jd_bias

* ---- preamplifier -----------------------------------------------------------------------
* The test current enters at the sensor node and the sense source sits between it and the
* pin, so i(vsense) is the current into jd_pa alone while the sensor stays attached.
Xs     pad    jd_sipm  npe=0
Iac    0      pad   dc 0 ac 1
Vsense pad    in    0
Xpa    vdd    0  0  0  in  pa  vbp  vbpc  copy  jd_pa
Xwpa   in     pa  0  jd_pa_wires

* copy idle, no mirror needed
Rcopy  copy   vdd   1meg

* gain-stage load, both inputs on PA to hold its operating point
* REF's route is not in this bench, so that port of the wire load is grounded.
Xgs    vdd    0  pa  pa  gp  gn  vbp  jd_gs
Xwgs   0      0   gp  gn  jd_gs_wires

* ---- sensitivity probes -----------------------------------------------------------------
* Small extra conductances, zero in the main run. They add to the input transconductance,
* to the output conductance and across the feedback resistor. The first two act on the
* signal only, against a copy of the DC level held by a slow RC, to keep the bias point.
.param dgm=0 dgo=0 dgf=0
Rinlp  in     inlp  1g
Cinlp  inlp   0  1
Rpalp  pa     palp  1g
Cpalp  palp   0  1
Ggm    pa     0  in  inlp  {dgm}
Ggo    pa     0  pa  palp  {dgo}
Ggf    pa     in pa  in {dgf}

.control
set num_threads=1

* ---- operating point --------------------------------------------------------------------
op
let gm = @m.xpa.xamp.xmin.msky130_fd_pr__nfet_01v8_lvt[gm]
let gout = @m.xpa.xamp.xmin.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xpa.xamp.xmcas.msky130_fd_pr__pfet_01v8[gds]*@m.xpa.xamp.xmld.msky130_fd_pr__pfet_01v8[gds]/@m.xpa.xamp.xmcas.msky130_fd_pr__pfet_01v8[gm]
let rf = @r.xpa.xamp.xrf.rbody[resistance] + @r.xpa.xamp.xrf.rhead[resistance]
let step = 0.02
let sgm = step*gm
let sgo = step*gout
let sgf = step/rf
let rf_kohm = rf*1e-3
let ro_kohm = 1e-3/gout
echo "rf_kohm = $&rf_kohm"
echo "ro_kohm = $&ro_kohm"
set sgm = $&sgm
set sgo = $&sgo
set sgf = $&sgf

* ---- nominal ----------------------------------------------------------------------------
ac dec 20 1meg 1g
let zmag = mag(v(in)/i(vsense))
let zin = -1
meas ac zin find zmag at=100e6
let zph = 180/pi*ph(v(in)/i(vsense))
let zin_deg = -999
meas ac zin_deg find zph at=100e6
let zin_ohm = zin
echo "zin_pa_ohm = $&zin_ohm"
echo "zin_pa_phase_deg = $&zin_deg"
set z0 = $&zin

* ---- sensitivities at tt ----------------------------------------------------------------
* each is d(ln Zin)/d(ln X) from one step of 2 %
alterparam dgm = $sgm
reset
ac dec 20 1meg 1g
let zmag = mag(v(in)/i(vsense))
let zg = -1
meas ac zg find zmag at=100e6
let sens_gm = ln(zg/$z0)/ln(1 + 0.02)
if zg > 0 and $z0 > 0
  echo "zin_sens_gm = $&sens_gm"
end

alterparam dgm = 0
alterparam dgo = $sgo
reset
ac dec 20 1meg 1g
let zmag = mag(v(in)/i(vsense))
let zo = -1
meas ac zo find zmag at=100e6
let sens_ro = ln(zo/$z0)/ln(1/(1 + 0.02))
if zo > 0 and $z0 > 0
  echo "zin_sens_ro = $&sens_ro"
end

alterparam dgo = 0
alterparam dgf = $sgf
reset
ac dec 20 1meg 1g
let zmag = mag(v(in)/i(vsense))
let zf = -1
meas ac zf find zmag at=100e6
let sens_rf = ln(zf/$z0)/ln(1/(1 + 0.02))
if zf > 0 and $z0 > 0
  echo "zin_sens_rf = $&sens_rf"
end


.endc
.end
