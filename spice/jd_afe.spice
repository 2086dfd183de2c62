* ------------------------------------------------------------------------------------------
* jd_afe.spice  analog macro: core, threshold DAC and bias
* ------------------------------------------------------------------------------------------

* jd_core, jd_dac, jd_bias and jd_tot come from the cell list of the sign-off configuration, so that
* the drawn core's extraction stands in for its schematic.
.include spice/wires/jd_pad_wires.spice
.include spice/wires/jd_cmp_wires.spice
.include spice/wires/jd_dac_wires.spice
.include spice/wires/jd_tot_wires.spice

.subckt jd_afe vdd vss vddo vsso vssin vsscl in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot

Xcore   vdd vss vddo vsso vssin vsscl in en rep ref arm hit trig vbp vbpc copy  jd_core
Xdac    vdd vss vssin rep ref d0 d1 d2 d3 d4 d5 arm vbn vbp   jd_dac
Xbias   vdd vss iref en vbp vbpc vbn                          jd_bias
Xtot    vdd vss vddo vsso copy hit arm en vbn vbp etot        jd_tot

* ---- routes outside the core -------------------------------------------------------------
Xwin    in vss                                                jd_pad_wires
Xwcmp   vss vsso arm hit trig                                 jd_cmp_wires
Xwdac   vss rep ref d0 d1 d2 d3 d4 d5                         jd_dac_wires
Xwtot   vss vsso copy hit etot                                jd_tot_wires

.ends jd_afe
