* ------------------------------------------------------------------------------------------
* afe.inc  analog macro with its bench drivers and loads
* ------------------------------------------------------------------------------------------

.include spice/jd_afe.spice
.include benches/drive.inc

Xafe    vdd vss vddo 0 0 0 in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot  jd_afe
