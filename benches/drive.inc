* ------------------------------------------------------------------------------------------
* drive.inc  supplies, reference, enable and output loads of the macro
* ------------------------------------------------------------------------------------------
*
* The deck supplies node enin (enable before its kit buffer), the SiPM at node in, drives d0
* to d5 and arm, and instantiates the macro as Xafe between these nodes.

.include benches/sipm.inc

.param supply_start = 1
.param supply_ramp = 1u

* ---- supplies and reference ------------------------------------------------------------
* The macro has its own supply sources, so i(vdd) + i(vddo) is the channel's current alone.
Vdd     vdd  0  pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
Vddo    vddo 0  pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
Vdig    vdig 0  pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
Xiref   vdig iref  jd_iref

* ---- enable through a kit buffer --------------------------------------------------------
Xben    enin  0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ---- grounds ----------------------------------------------------------------------------
* The sensor returns to board ground, node 0. VSSIN, VSSCL and VSSO are bonded beside it, and
* VSS is node vss on a 0 V source, which the ground-step bench turns into a PWL by alter.
Vvss    vss  0  0

* ---- output loads -----------------------------------------------------------------------
Ctrig   trig  0  50f
Xtff    trig  vdig 0 0 vdig vdig tq  sky130_fd_sc_hd__dfxtp_1
Xhitld  hit   0 0 vdig vdig hitb    sky130_fd_sc_hd__inv_1
