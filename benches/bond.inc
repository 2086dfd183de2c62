* ------------------------------------------------------------------------------------------
* bond.inc  package bond wire from board to pad
* ------------------------------------------------------------------------------------------

.subckt jd_bond board pad
Lb      board  mid  1n
Rb      mid    pad  0.2
.ends jd_bond
