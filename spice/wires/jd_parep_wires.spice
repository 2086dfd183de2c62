* ------------------------------------------------------------------------------------------
* jd_parep_wires.spice  estimated wire loads of the replica
* ------------------------------------------------------------------------------------------
.subckt jd_parep_wires rep vss
Crep   rep   vss  30f
.ends jd_parep_wires
