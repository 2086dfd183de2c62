jd_bias block bench
.include benches/sipm.inc
Vdd   vdd 0 {vdd}
Ven   en  0 {vdd}
Xi    vdd iref jd_iref
Xb    vdd 0 iref en vbp vbpc vbn jd_bias
* unit loads as the blocks use them
XMlp  dp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
Vlp   dp  0 0.9
XMln  dn  vbn  0   0   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vln   dn  0 0.5
.control
op
let ilp = -i(vlp)
let iln = i(vln)
print v(iref) v(vbp) v(vbpc) v(vbn) i(vlp) i(vln)
alter Ven dc 0
op
print v(iref) v(vbp) v(vbpc) v(vbn) i(vlp) i(vln)
.endc
.end
