jackdaw-edge blk_bias: bias lines and unit currents, EN high and low
* ------------------------------------------------------------------------------------------
* bias.sp  jd_bias lines and unit currents, EN high and low
* ------------------------------------------------------------------------------------------

.include benches/sipm.inc

Vdd     vdd  0  {vdd}
Ven     en   0  {vdd}
Xiref   vdd  iref  jd_iref
Xbias   vdd  0  iref  en  vbp  vbpc  vbn  jd_bias

* ---- unit loads as the blocks use them ---------------------------------------------------
XMlp    dp   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
Vlp     dp   0    0.9
XMln    dn   vbn  0    0    sky130_fd_pr__nfet_01v8  w=2 l=8    ad=0.58 as=0.58 pd=4.58  ps=4.58
Vln     dn   0    0.5

.control
op
let iref_v = v(iref)
let vbp_drop_v = v(vdd) - v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let pmos_unit_ua = 1e6*i(vlp)
let nmos_unit_ua = -1e6*i(vln)
echo "iref_v = $&iref_v"
echo "vbp_drop_v = $&vbp_drop_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "pmos_unit_ua = $&pmos_unit_ua"
echo "nmos_unit_ua = $&nmos_unit_ua"

alter ven dc = 0
op
let off_iref_v = v(iref)
let off_pmos_unit_ua = 1e6*i(vlp)
let off_nmos_unit_ua = -1e6*i(vln)
echo "off_iref_v = $&off_iref_v"
echo "off_pmos_unit_ua = $&off_pmos_unit_ua"
echo "off_nmos_unit_ua = $&off_nmos_unit_ua"
.endc
.end
