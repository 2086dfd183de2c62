* ------------------------------------------------------------------------------------------
* jd_tot_wires.spice  estimated routes of the energy converter
* ------------------------------------------------------------------------------------------

.subckt jd_tot_wires vss vsso copy hit etot

* ---- core to converter ------------------------------------------------------------------
* copy runs about 80 um from the core's bottom edge, away from in; HIT's branch to the
* converter about 60 um over the vsso shield
Ccopy   copy  vss   12f
Chit    hit   vsso  9f

* ---- converter to pin -------------------------------------------------------------------
Cetot   etot  vsso  15f

.ends jd_tot_wires
