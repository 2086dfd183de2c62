* ------------------------------------------------------------------------------------------
* afe.inc  analog macro with its bench drivers and loads
* ------------------------------------------------------------------------------------------
*
* The deck supplies node enin (enable before its kit buffer), the SiPM at node in, and
* drives d0 to d5 and arm, from code.inc or from the search logic.

.include spice/jd_afe.spice
.include benches/sipm.inc

.param supply_start = 1
.param supply_ramp = 1u

* ---- supplies and reference ------------------------------------------------------------
* The macro has its own supply source, so i(vdd) is the channel's current alone.
Vdd     vdd  0  pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
Vdig    vdig 0  pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
Xiref   vdig iref  jd_iref

* ---- enable through a kit buffer --------------------------------------------------------
Xben    enin  0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ---- channel ----------------------------------------------------------------------------
* The sensor returns to board ground, node 0. VSSIN is bonded beside it, and VSS is node vss,
* which a deck ties to 0 or steps against it.
* A ground-step deck sets vss_step and vss_at; 0.5 ns edge.
.param vss_step = 0
.param vss_at = 1
Vvss    vss  0  pwl(0 0 {vss_at} 0 {vss_at + 0.5n} {vss_step})
Xafe    vdd vss 0 in iref en d0 d1 d2 d3 d4 d5 arm hit trig  jd_afe

* ---- output loads -----------------------------------------------------------------------
Ctrig   trig  0  50f
Xtff    trig  vdig 0 0 vdig vdig tq  sky130_fd_sc_hd__dfxtp_1
Xhitld  hit   0 0 vdig vdig hitb    sky130_fd_sc_hd__inv_1
