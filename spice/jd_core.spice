* ------------------------------------------------------------------------------------------
* jd_core.spice  preamplifier, replica, gain stage and comparator
* ------------------------------------------------------------------------------------------

* ---- estimated wiring, dropped once the core is drawn ----------------------------------
.include spice/wires/jd_pa_wires.spice
.include spice/wires/jd_parep_wires.spice
.include spice/wires/jd_gs_wires.spice
.include spice/wires/jd_cmp_wires.spice

.subckt jd_core vdd vss in rep ref arm hit trig vbp vbpc

Xpa     vdd vss in pa vbp vbpc           jd_pa
Xparep  vdd vss rep vbp vbpc             jd_parep
Xgs     vdd vss pa ref gp gn vbp         jd_gs
Xcmp    vdd vss gp gn arm hit trig vbp   jd_cmp

Xwpa    in pa vss                        jd_pa_wires
Xwrep   rep vss                          jd_parep_wires
Xwgs    vss pa ref gp gn                 jd_gs_wires
Xwcmp   vss arm hit trig                 jd_cmp_wires

.ends jd_core
