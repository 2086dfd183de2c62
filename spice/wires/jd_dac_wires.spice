* ------------------------------------------------------------------------------------------
* jd_dac_wires.spice  estimated wire loads of jd_dac
* ------------------------------------------------------------------------------------------

.subckt jd_dac_wires vss rep ref d0 d1 d2 d3 d4 d5

* ---- reference routes -------------------------------------------------------------------
* REP from the replica and REF into the gain stage, about 150 um each
Crep    rep   vss   20f
Cref    ref   vss   20f

* ---- code bus ---------------------------------------------------------------------------
* from the logic's buffers at the macro edge, about 80 um each
Cd0     d0    vss   10f
Cd1     d1    vss   10f
Cd2     d2    vss   10f
Cd3     d3    vss   10f
Cd4     d4    vss   10f
Cd5     d5    vss   10f

.ends jd_dac_wires
