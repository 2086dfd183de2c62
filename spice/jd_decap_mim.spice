* ------------------------------------------------------------------------------------------
* jd_decap_mim.spice  damped output-supply decoupling on MIM capacitors
* ------------------------------------------------------------------------------------------
*
* Six branches of 1.37 pF, each behind its own 101 ohm, give 8.2 pF behind 16.8 ohm, near
* sqrt(L/C) for the 2 nH of the output supply's two bonds. MIM rather than MOS capacitors,
* because a well on vddo over the substrate couples every TRIG edge of the tile into vss:
* with PMOS capacitors the output decoupling put 470 fF between vddo and vss, and a
* neighbour's TRIG edge moved a 1 pe timestamp by 26 ps. The bottom plate, whose
* capacitance to the substrate is the larger, sits on neg. sub is the substrate under the
* resistors, vss in the core.

.subckt jd_decap_mim_unit pos neg sub
XRd    pos   top   sub  sky130_fd_pr__res_high_po  w=5.73 l=0.51
XCd    top   neg        sky130_fd_pr__cap_mim_m3_1 w=26   l=26
.ends jd_decap_mim_unit

.subckt jd_decap_mim pos neg sub
Xu1    pos   neg   sub   jd_decap_mim_unit
Xu2    pos   neg   sub   jd_decap_mim_unit
Xu3    pos   neg   sub   jd_decap_mim_unit
Xu4    pos   neg   sub   jd_decap_mim_unit
Xu5    pos   neg   sub   jd_decap_mim_unit
Xu6    pos   neg   sub   jd_decap_mim_unit
.ends jd_decap_mim
