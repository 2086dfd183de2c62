jackdaw-edge blk_gs: gain stage gain, speed, headroom and input load
* ------------------------------------------------------------------------------------------
* gs.sp  gain stage gain, speed, headroom and input load
* ------------------------------------------------------------------------------------------
.include benches/sipm.inc
.include spice/jd_gs.spice
.include spice/jd_cmp.spice
.include spice/wires/jd_pa_wires.spice
.include spice/wires/jd_gs_wires.spice
.include spice/wires/jd_cmp_core_wires.spice
.include spice/wires/jd_cmp_wires.spice

* ---- supply and bias --------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Ven     en      0       {vdd}
Xi      vdd iref jd_iref
Xb      vdd 0 iref en vbp vbpc vbn jd_bias

* ---- input levels -----------------------------------------------------------------------
* PA and REF sit at one nfet_01v8_lvt V_GS, made here by a diode at preamplifier density.
* Vcm shifts both inputs for the headroom checks at the ends of the PA range.
XMsrc   base    vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=40 l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
XMdio   base    base    0       0       sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
Vcm     cm      base    dc 0

* 1 pe in 1 ns, 1 pe in 20 ps for the stage's own rise, then 1.4 pe for linearity
Vpa     pas     cm      dc 0 ac 1 pwl(0 0  5n 0  6n -0.072  25n -0.072  26n 0
+                         45n 0  45.02n -0.072  60n -0.072  60.02n 0
+                         75n 0  76n -0.1008  95n -0.1008  96n 0)
Rpa     pas     pa      200
Vref    refs    cm      dc 0 ac 0
Rref    refs    ref     200

* ---- device under test ------------------------------------------------------------------
* Vipa and Viref sense the block's own input current, apart from the wire load
Vipa    pa      pa_in   0
Viref   ref     ref_in  0
Vsup    vdd     vdd_gs  0
Xgs     vdd_gs 0 pa_in ref_in gp gn vbp jd_gs
Xgsw    0 ref gp gn jd_gs_wires

* PA's wire load is in the preamplifier's subckt. IN is not in this bench, so that port is
* grounded.
Xpaw    0 pa 0 jd_pa_wires

* ---- load: the comparator ---------------------------------------------------------------
Xcmp    vdd 0 vdd 0 gp gn vdd vdd hit trig vbp c1p c1n jd_cmp
Xcmpcw  0 c1p c1n jd_cmp_core_wires
Xcmpw   0 0 vdd hit trig jd_cmp_wires

.control
set noaskquit

* ---- operating point and margins --------------------------------------------------------
op
let current_ma = i(vsup)*1e3
let out_cm = (v(gp)+v(gn))/2
let in_level = v(pa)
set base_level = $&in_level
let m_tail  = (abs(@m.xgs.xmt.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xgs.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m_srcp  = (abs(@m.xgs.xmsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgs.xmsp.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m_srcn  = (abs(@m.xgs.xmsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgs.xmsn.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m_bias  = (abs(@m.xgs.xmb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgs.xmb1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m_pair  = (abs(@m.xgs.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xgs.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "gs_current_ma = $&current_ma"
echo "gs_in_level_v = $&in_level"
echo "gs_out_cm_v = $&out_cm"
echo "gs_margin_tail_mv = $&m_tail"
echo "gs_margin_follower_src_p_mv = $&m_srcp"
echo "gs_margin_follower_src_n_mv = $&m_srcn"
echo "gs_margin_bias_mv = $&m_bias"
echo "gs_margin_pair_mv = $&m_pair"

* both inputs at 0.45 V and at 0.65 V, the ends of the PA range over corners
let shift = 0.45 - $base_level
alter vcm dc = $&shift
op
let m_tail_lo = (abs(@m.xgs.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgs.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m_pair_lo = (abs(@m.xgs.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xgs.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "gs_margin_tail_at_0p45_mv = $&m_tail_lo"
echo "gs_margin_pair_at_0p45_mv = $&m_pair_lo"
let shift = 0.65 - $base_level
alter vcm dc = $&shift
op
let m_src_hi = (abs(@m.xgs.xmsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgs.xmsp.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let m_pair_hi = (abs(@m.xgs.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xgs.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "gs_margin_follower_src_at_0p65_mv = $&m_src_hi"
echo "gs_margin_pair_at_0p65_mv = $&m_pair_hi"
alter vcm dc = 0

* ---- small signal -----------------------------------------------------------------------
ac dec 20 1e6 1e10
let gdiff = v(gp)-v(gn)
let ypa = i(vipa)/v(pa_in)
let cpa_vec = imag(ypa)/(2*pi*frequency)
let gain_db = 0
let f3db = 0
let cin_pa = 0
meas ac gain_db find vdb(gdiff) at=1e6
let g3 = gain_db - 3
meas ac f3db when vdb(gdiff)=$&g3 fall=1
meas ac cin_pa find cpa_vec at=1e8
let gain_ac = 10^(gain_db/20)
let f3db_ghz = f3db/1e9
let cin_pa_ff = cin_pa*1e15
echo "gs_gain_small = $&gain_ac"
set gain_small = $&gain_ac
echo "gs_f3db_ghz = $&f3db_ghz"
echo "gs_cin_pa_ff = $&cin_pa_ff"

alter @vpa[acmag] = 0
alter @vref[acmag] = 1
ac dec 20 1e6 1e10
let yref = i(viref)/v(ref_in)
let cref_vec = imag(yref)/(2*pi*frequency)
let cin_ref = 0
meas ac cin_ref find cref_vec at=1e8
let cin_ref_ff = cin_ref*1e15
echo "gs_cin_ref_ff = $&cin_ref_ff"
alter @vref[acmag] = 0
alter @vpa[acmag] = 1

* ---- noise referred to PA ---------------------------------------------------------------
* includes the two 200 ohm source resistors, about 0.1 mV of the total
noise v(gp,gn) vpa dec 20 1e4 1e10
let noise_pa_mv = onoise_total/$gain_small*1e3
echo "gs_noise_at_pa_mv = $&noise_pa_mv"

* ---- transient --------------------------------------------------------------------------
tran 5p 110n
let vd = v(gp)-v(gn)
let d0 = 0
let d1 = 0
let d14 = 0
meas tran d0 find vd at=4.9n
meas tran d1 find vd at=24n
meas tran d14 find vd at=94n
let gain = (d0-d1)/0.072
let gain14 = (d0-d14)/0.1008
let swing_mv = (d0-d1)*1e3
let linearity = gain14/gain
let v10 = d0-0.1*(d0-d1)
let v90 = d0-0.9*(d0-d1)
let t_pa = 0
let t_own = 0
meas tran t_pa trig vd val=$&v10 fall=1 targ vd val=$&v90 fall=1
meas tran t_own trig vd val=$&v10 fall=2 targ vd val=$&v90 fall=2
let rise_1ns_ns = t_pa*1e9
let rise_own_ns = t_own*1e9
echo "gs_gain = $&gain"
echo "gs_swing_1pe_mv = $&swing_mv"
echo "gs_gain_1p4pe_over_1pe = $&linearity"
echo "gs_rise_1ns_input_ns = $&rise_1ns_ns"
echo "gs_rise_own_ns = $&rise_own_ns"
.endc
.end
