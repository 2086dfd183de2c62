* ------------------------------------------------------------------------------------------
* jd_decap.spice  damped supply decoupling
* ------------------------------------------------------------------------------------------
*
* Eight branches of 1.8 pF, each through its own 101 ohm, give 14.5 pF behind 12.6 ohm. That
* resistance is about sqrt(L/C) for the 2 nH of a supply's two bonds, which damps the ring to
* a Q near one. A bare capacitor of this size rings at about 930 MHz with a Q near 30.
* PMOS capacitors in an n-well on pos, so the same cell serves vdd and vddo without an
* isolated p-well. The gate, inverted at the full supply, takes the resistor to neg. sub is
* the substrate under the resistors and the cell's guard ring, which is vss in the core.

* XRd is 0.51 long, not 0.5, because Magic measures the resistor body 0.16 inside its marker
* and refuses a body under 0.35 (P+ poly.1a).

.subckt jd_decap_unit pos neg sub
XRd    neg   gate  sub  sky130_fd_pr__res_high_po  w=5.73 l=0.51
XMd    pos   gate  pos  pos  sky130_fd_pr__pfet_01v8  w=60  l=4  nf=10  ad=8.7 as=10.44 pd=32.9 ps=39.48
.ends jd_decap_unit

.subckt jd_decap pos neg sub
Xu1    pos   neg   sub   jd_decap_unit
Xu2    pos   neg   sub   jd_decap_unit
Xu3    pos   neg   sub   jd_decap_unit
Xu4    pos   neg   sub   jd_decap_unit
Xu5    pos   neg   sub   jd_decap_unit
Xu6    pos   neg   sub   jd_decap_unit
Xu7    pos   neg   sub   jd_decap_unit
Xu8    pos   neg   sub   jd_decap_unit
.ends jd_decap
