* ------------------------------------------------------------------------------------------
* jd_cmp_wires.spice  estimated routes from the comparator to the logic
* ------------------------------------------------------------------------------------------

.subckt jd_cmp_wires vss vsso arm hit trig

* ---- logic side -------------------------------------------------------------------------
* HIT and ARM run to the search logic, TRIG to the macro pin, each about 100 um. HIT and TRIG
* run over a vsso shield, so their edge charge returns through the output bonds: over the
* substrate it went into vss, and a neighbour's TRIG edge moved a 1 pe timestamp by 9 ps
* (neighbours, extracted core, tt, a run while designing). The macro's drawing must keep that
* shield.
Carm    arm   vss   15f
Chit    hit   vsso  15f
Ctrig   trig  vsso  15f

.ends jd_cmp_wires
