* ------------------------------------------------------------------------------------------
* jd_cmp_wires.spice  estimated routes from the comparator to the logic
* ------------------------------------------------------------------------------------------

.subckt jd_cmp_wires vss arm hit trig

* ---- logic side -------------------------------------------------------------------------
* HIT and ARM run to the search logic, TRIG to the macro pin, each about 100 um
Carm    arm   vss   15f
Chit    hit   vss   15f
Ctrig   trig  vss   15f

.ends jd_cmp_wires
