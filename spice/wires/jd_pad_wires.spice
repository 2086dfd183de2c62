* ------------------------------------------------------------------------------------------
* jd_pad_wires.spice  estimated route from the input pad to the core
* ------------------------------------------------------------------------------------------
.subckt jd_pad_wires in vss
Cin    in    vss  50f
.ends jd_pad_wires
