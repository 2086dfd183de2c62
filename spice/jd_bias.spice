* ------------------------------------------------------------------------------------------
* jd_bias.spice  cascode bias distribution from IREF
* ------------------------------------------------------------------------------------------
*
* vbp   gate of a diode pfet_01v8 W=8 L=0.5 carrying 10 uA (1.25 uA per um at L=0.5)
* vbpc  cascode gate, one weak PMOS diode below vbp
* vbn   gate of a diode nfet_01v8 W=25 L=4 carrying 10 uA (0.4 uA per um at L=4)
* The IREF diode conducts while EN is low, so the pin stays near one V_GS. Only the outputs
* are cut: vbn to vss, vbp and vbpc to vdd.

.subckt jd_bias vdd vss iref en vbp vbpc vbn

* ---- reference diode --------------------------------------------------------------------
* W=25 L=4 as five 5 um fingers, the same L as the DAC units so I_u tracks IREF
XMref   iref  iref  vss  vss  sky130_fd_pr__nfet_01v8  w=25 l=4 nf=5  ad=3.63 as=4.35 pd=30.8 ps=37.0

* ---- enable -----------------------------------------------------------------------------
* en drives a local inverter, so enb is full swing whatever the source of en
XMinvn  enb   en    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinvp  enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn passes a transmission gate and is clamped to vss while disabled
XMtgn   iref  en    vbn  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgp   iref  enb   vbn  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclpn  vbn   enb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- PMOS bias --------------------------------------------------------------------------
* two 10 uA sinks, copies of the reference, gated by the switched vbn
XMsp    vbp   vbn   vss  vss  sky130_fd_pr__nfet_01v8  w=25 l=4 nf=5  ad=3.63 as=4.35 pd=30.8 ps=37.0
XMsc    vbpc  vbn   vss  vss  sky130_fd_pr__nfet_01v8  w=25 l=4 nf=5  ad=3.63 as=4.35 pd=30.8 ps=37.0

* vbp: unit diode of every PMOS source in the channel
XMdp    vbp   vbp   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.5   ad=2.32 as=2.32 pd=16.6 ps=16.6

* vbpc: W/8 diode sets the cascode gate about one overdrive below vbp plus margin
XMdc    vbpc  vbpc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-ups while disabled
XMoffp  vbp   en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffc  vbpc  en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- decoupling -------------------------------------------------------------------------
* kit MIM from each bias line to its rail keeps block kickback off the shared lines
XCbp    vdd   vbp   sky130_fd_pr__cap_mim_m3_1  w=10 l=10
XCbpc   vdd   vbpc  sky130_fd_pr__cap_mim_m3_1  w=10 l=10
XCbn    vbn   vss   sky130_fd_pr__cap_mim_m3_1  w=10 l=10

.ends jd_bias
