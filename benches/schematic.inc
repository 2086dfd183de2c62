* ------------------------------------------------------------------------------------------
* schematic.inc  macro from block schematics, for DC benches
* ------------------------------------------------------------------------------------------
*
* The drawn core's extraction renumbers its devices and slows long DC searches, so the DC
* benches (op, trim) build the macro from the core's block schematics under other names. The
* core's nets carry the wire loads of its extraction, the routes outside it their estimates.
* Node names match afe.inc (xafe.xcore.pa and so on).

.include spice/jd_pa.spice
.include spice/jd_parep.spice
.include spice/jd_gs.spice
.include spice/jd_cmp.spice
.include spice/jd_decap.spice
.include spice/jd_decap_mim.spice
.include spice/wires/jd_pa_wires.spice
.include spice/wires/jd_parep_wires.spice
.include spice/wires/jd_gs_wires.spice
.include spice/wires/jd_cmp_core_wires.spice
.include spice/wires/jd_pad_wires.spice
.include spice/wires/jd_cmp_wires.spice
.include spice/wires/jd_dac_wires.spice
.include spice/wires/jd_tot_wires.spice
.include benches/drive.inc

* ---- core and macro -----------------------------------------------------------------------
.subckt sch_core vdd vss vddo vsso vssin vsscl in en rep ref arm hit trig vbp vbpc copy
Xpa     vdd vss vssin vsscl in pa vbp vbpc copy              jd_pa
Xparep  vdd vss vssin rep vbp vbpc                           jd_parep
Xgs     vdd vss pa ref gp gn vbp                             jd_gs
Xcmp    vdd vss vddo vsso gp gn en arm hit trig vbp c1p c1n  jd_cmp
Xdeca   vdd vss vss                                          jd_decap
Xdeco   vddo vsso vss                                        jd_decap_mim
Xwpa    in pa vss                                            jd_pa_wires
Xwrep   rep vss                                              jd_parep_wires
Xwgs    vss ref gp gn                                        jd_gs_wires
Xwcmp   vss c1p c1n                                          jd_cmp_core_wires
.ends sch_core

.subckt sch_afe vdd vss vddo vsso vssin vsscl in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot
Xcore   vdd vss vddo vsso vssin vsscl in en rep ref arm hit trig vbp vbpc copy  sch_core
Xdac    vdd vss vssin rep ref d0 d1 d2 d3 d4 d5 arm vbn vbp   jd_dac
Xbias   vdd vss iref en vbp vbpc vbn                          jd_bias
Xwin    in vss                                                jd_pad_wires
Xwcmp   vss vsso arm hit trig                                 jd_cmp_wires
Xtot    vdd vss vddo vsso copy hit arm en vbn vbp etot        jd_tot
Xwdac   vss rep ref d0 d1 d2 d3 d4 d5                         jd_dac_wires
Xwtot   vss vsso copy hit etot                                jd_tot_wires
.ends sch_afe

Xafe    vdd vss vddo 0 0 0 in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot  sch_afe
