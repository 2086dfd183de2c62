* ------------------------------------------------------------------------------------------
* jd_core.spice  preamplifier, replica, gain stage and comparator
* ------------------------------------------------------------------------------------------

* The drawn cell: its extraction replaces this netlist wherever a deck includes jd_core.
.include spice/jd_pa.spice
.include spice/jd_parep.spice
.include spice/jd_gs.spice
.include spice/jd_cmp.spice
.include spice/jd_decap.spice
.include spice/jd_decap_mim.spice

.subckt jd_core vdd vss vddo vsso vssin vsscl in en rep ref arm hit trig vbp vbpc copy

Xpa     vdd vss vssin vsscl in pa vbp vbpc copy              jd_pa
Xparep  vdd vss vssin rep vbp vbpc                           jd_parep
Xgs     vdd vss pa ref gp gn vbp                             jd_gs
Xcmp    vdd vss vddo vsso gp gn en arm hit trig vbp c1p c1n  jd_cmp
Xdeca   vdd vss vss                                          jd_decap
Xdeco   vddo vsso vss                                        jd_decap_mim

.ends jd_core
