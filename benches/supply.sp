jackdaw-edge supply: impedance of the analog and output supplies through their bonds
* ------------------------------------------------------------------------------------------
* supply.sp  on-chip supply impedance against the bonds alone
* ------------------------------------------------------------------------------------------

.include spice/jd_afe.spice
.include benches/sipm.inc
.include benches/bond.inc
.include benches/code.inc

* ---- macro on its bonds ---------------------------------------------------------------------
* A 1 A test current between each supply and its ground in turn, so the voltage across them
* is the impedance in ohm.
.param analog = 1
.param output = 0
Vdd     vddb  0  {vdd}
Vddo    vddob 0  {vdd}
Vdig    vdig  0  {vdd}
Xiref   vdig  iref  jd_iref
Ven     enin  0  {vdd}
Xben    enin  0 0 vdig vdig en  sky130_fd_sc_hd__buf_2
Xsipm   in    jd_sipm  npe=0

Xbvdd   vddb  vdd    jd_bond
Xbvss   0     vss    jd_bond
Xbvddo  vddob vddo   jd_bond
Xbvsso  0     vsso   jd_bond
Xbvssin 0     vssin  jd_bond
Xbvsscl 0     vsscl  jd_bond

Xafe    vdd vss vddo vsso vssin vsscl in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot  jd_afe
Ctrig   trig  0  50f
Xtff    trig  vdig 0 0 vdig vdig tq  sky130_fd_sc_hd__dfxtp_1
Xhitld  hit   0 0 vdig vdig hitb    sky130_fd_sc_hd__inv_1

Ianalog vss   vdd   dc 0 ac {analog}
Ioutput vsso  vddo  dc 0 ac {output}

* ---- the same two bonds with nothing on chip --------------------------------------------
Xbtop   0     top    jd_bond
Xbbot   0     bottom jd_bond
Ibonds  bottom top   dc 0 ac 1

* The band reaches 4 GHz, the spectrum of the 90 ps TRIG edges at the slow corner.
.control
let z_analog = 0
let z_output = 0
let z_bonds = 0
let f_analog = 0
let f_output = 0
let ratio = 0

* ---- analog supply ----------------------------------------------------------------------
save v(vdd) v(vss) v(top) v(bottom)
ac dec 100 1meg 4g
let z = mag(v(vdd) - v(vss))
let z_analog = vecmax(z)
let f_analog = vecmax(frequency*(z ge z_analog))
let zb = mag(v(top) - v(bottom))
let z_bonds = vecmax(zb)

* ---- output supply ----------------------------------------------------------------------
alterparam analog = 0
alterparam output = 1
reset
save v(vddo) v(vsso)
ac dec 100 1meg 4g
let z = mag(v(vddo) - v(vsso))
let z_output = vecmax(z)
let f_output = vecmax(frequency*(z ge z_output))

let ratio = z_analog/z_bonds
if z_output/z_bonds > ratio
  let ratio = z_output/z_bonds
end
let f_analog_mhz = real(f_analog)/1e6
let f_output_mhz = real(f_output)/1e6
let z_analog_ohm = real(z_analog)
let z_output_ohm = real(z_output)
let z_bonds_ohm = real(z_bonds)
let peak_ratio = real(ratio)
echo "z_analog_ohm = $&z_analog_ohm"
echo "z_analog_mhz = $&f_analog_mhz"
echo "z_output_ohm = $&z_output_ohm"
echo "z_output_mhz = $&f_output_mhz"
echo "z_bonds_ohm = $&z_bonds_ohm"
echo "peak_ratio = $&peak_ratio"
.endc
.end
