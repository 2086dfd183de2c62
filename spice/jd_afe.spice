* ------------------------------------------------------------------------------------------
* jd_afe.spice  analog macro: core, threshold DAC and bias
* ------------------------------------------------------------------------------------------

* jd_core, jd_dac and jd_bias come from the cell list of the sign-off configuration, so that
* the drawn core's extraction stands in for its schematic.
.include spice/wires/jd_pad_wires.spice
.include spice/wires/jd_cmp_wires.spice
.include spice/wires/jd_dac_wires.spice

.subckt jd_afe vdd vss vddo vsso vssin vsscl in iref en d0 d1 d2 d3 d4 d5 arm hit trig

Xcore   vdd vss vddo vsso vssin vsscl in en rep ref arm hit trig vbp vbpc  jd_core
Xdac    vdd vss vssin rep ref d0 d1 d2 d3 d4 d5 arm vbn vbp   jd_dac
Xbias   vdd vss iref en vbp vbpc vbn                          jd_bias

* ---- routes outside the core -------------------------------------------------------------
Xwin    in vss                                                jd_pad_wires
Xwcmp   vss vsso arm hit trig                                 jd_cmp_wires
Xwdac   vss rep ref d0 d1 d2 d3 d4 d5                         jd_dac_wires

.ends jd_afe
