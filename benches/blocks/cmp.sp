jackdaw-edge blk_cmp: gain stage and comparator, delay and TRIG gating
* ------------------------------------------------------------------------------------------
* cmp.sp  gain stage and comparator, delay and TRIG gating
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
XMsrc   base    vbp     vdd     vdd     sky130_fd_pr__pfet_01v8     w=40 l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
XMdio   base    base    0       0       sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58

* threshold 0.5 pe below the baseline, with 1 pe = 72 mV at PA
Vref    refs    base    dc -0.036
Rref    refs    ref     200

* pulses of 0.6, 1.0 and 1.5 pe (overdrive 0.1, 0.5 and 1 pe): 1 ns fall, 3 ns flat, 5 ns return
* the same three again with ARM low
Vpa     pas     base    dc 0 pwl(0 0
+   10n 0  11n -0.0432  14n -0.0432  19n 0
+   50n 0  51n -0.072   54n -0.072   59n 0
+   90n 0  91n -0.108   94n -0.108   99n 0
+  130n 0 131n -0.0432 134n -0.0432 139n 0
+  170n 0 171n -0.072  174n -0.072  179n 0
+  210n 0 211n -0.108  214n -0.108  219n 0)
Rpa     pas     pa      200

* ARM through a kit inverter, high until 120 ns
Varmb   armb    0       pwl(0 0  120n 0  120.1n {vdd})
Xarm    armb 0 0 vdd vdd arm sky130_fd_sc_hd__inv_1

* ---- chain ------------------------------------------------------------------------------
Xgs     vdd 0 pa ref gp gn vbp jd_gs
Xgsw    0 ref gp gn jd_gs_wires

* PA's wire load is in the preamplifier's subckt. IN is not in this bench, so that port is
* grounded.
Xpaw    0 pa 0 jd_pa_wires
Vsup    vdd     vdd_cmp 0
Xcmp    vdd_cmp 0 vdd_cmp 0 gp gn vdd arm hit trig vbp c1p c1n jd_cmp
Xcmpcw  0 c1p c1n jd_cmp_core_wires
Xcmpw   0 0 arm hit trig jd_cmp_wires

* ---- TRIG load --------------------------------------------------------------------------
Ctrig   trig    0       50f
Xff     0 trig 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
set noaskquit

* ---- idle point -------------------------------------------------------------------------
op
let current_ma = i(vsup)*1e3
let in_cm = (v(gp)+v(gn))/2
let m_tail = (abs(@m.xcmp.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmp.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let m_pair = (abs(@m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
let m_bias = (abs(@m.xcmp.xmb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmp.xmb1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "cmp_current_idle_ma = $&current_ma"
echo "cmp_in_cm_v = $&in_cm"
echo "cmp_margin_tail_mv = $&m_tail"
echo "cmp_margin_pair_mv = $&m_pair"
echo "cmp_margin_bias_mv = $&m_bias"

* ---- pulses -----------------------------------------------------------------------------
tran 10p 250n
let half = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let dpr = v(pa)-v(ref)
let dgs = v(gp)-v(gn)

* delay from PA crossing REF, and from the gain-stage output crossing zero
let d1 = -1
let d2 = -1
let d3 = -1
let c1 = -1
let c2 = -1
let c3 = -1
meas tran d1 trig dpr val=0 fall=1 targ v(trig) val=$&half rise=1
meas tran d2 trig dpr val=0 fall=2 targ v(trig) val=$&half rise=2
meas tran d3 trig dpr val=0 fall=3 targ v(trig) val=$&half rise=3
meas tran c1 trig dgs val=0 fall=1 targ v(hit) val=$&half rise=1
meas tran c2 trig dgs val=0 fall=2 targ v(hit) val=$&half rise=2
meas tran c3 trig dgs val=0 fall=3 targ v(hit) val=$&half rise=3
let d1_ns = d1*1e9
let d2_ns = d2*1e9
let d3_ns = d3*1e9
let c1_ns = c1*1e9
let c2_ns = c2*1e9
let c3_ns = c3*1e9
echo "delay_pa_to_trig_od0p1_ns = $&d1_ns"
echo "delay_pa_to_trig_od0p5_ns = $&d2_ns"
echo "delay_pa_to_trig_od1_ns = $&d3_ns"
echo "delay_gs_to_hit_od0p1_ns = $&c1_ns"
echo "delay_gs_to_hit_od0p5_ns = $&c2_ns"
echo "delay_gs_to_hit_od1_ns = $&c3_ns"

* overdrive seen at the comparator input at the flat top of each pulse
let o1 = 0
let o2 = 0
let o3 = 0
meas tran o1 find dgs at=13.5n
meas tran o2 find dgs at=53.5n
meas tran o3 find dgs at=93.5n
let o1_mv = -o1*1e3
let o2_mv = -o2*1e3
let o3_mv = -o3*1e3
echo "cmp_overdrive_0p1pe_mv = $&o1_mv"
echo "cmp_overdrive_0p5pe_mv = $&o2_mv"
echo "cmp_overdrive_1pe_mv = $&o3_mv"

* TRIG edges into 50 fF and the flip-flop pin
let tr = -1
let tf = -1
meas tran tr trig v(trig) val=$&lo rise=2 targ v(trig) val=$&hi rise=2
meas tran tf trig v(trig) val=$&hi fall=2 targ v(trig) val=$&lo fall=2
let tr_ps = tr*1e12
let tf_ps = tf*1e12
echo "trig_rise_ps = $&tr_ps"
echo "trig_fall_ps = $&tf_ps"

* rising edges counted from the sampled waveforms, split at the ARM edge (120 ns)
let n = length(time)
let above_t = v(trig) gt half
let above_h = v(hit) gt half
let step_t = above_t[1,n-1] - above_t[0,n-2]
let step_h = above_h[1,n-1] - above_h[0,n-2]
let when = time[1,n-1]
let up_t = step_t gt 0.5
let up_h = step_h gt 0.5
let armed = when lt 120n
let edges_trig_armed = mean(up_t*armed)*(n-1)
let edges_trig_disarmed = mean(up_t*(1-armed))*(n-1)
let edges_hit = mean(up_h)*(n-1)
echo "edges_trig_arm_high = $&edges_trig_armed"
echo "edges_trig_arm_low = $&edges_trig_disarmed"
echo "edges_hit = $&edges_hit"
.endc
.end
