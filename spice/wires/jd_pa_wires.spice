* ------------------------------------------------------------------------------------------
* jd_pa_wires.spice  estimated wire loads of the preamplifier
* ------------------------------------------------------------------------------------------
.subckt jd_pa_wires in pa vss
Cin    in    vss  50f
Cpa    pa    vss  20f
.ends jd_pa_wires
