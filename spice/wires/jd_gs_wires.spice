* ------------------------------------------------------------------------------------------
* jd_gs_wires.spice  estimated wire loads around the gain stage
* ------------------------------------------------------------------------------------------

.subckt jd_gs_wires vss inp inn gp gn

* ---- inputs -----------------------------------------------------------------------------
* PA runs about 30 um from the preamplifier, REF about 60 um from the DAC
Cinp    inp   vss   6f
Cinn    inn   vss   10f

* ---- outputs to the comparator ----------------------------------------------------------
Cgp     gp    vss   5f
Cgn     gn    vss   5f

.ends jd_gs_wires
