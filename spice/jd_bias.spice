* ------------------------------------------------------------------------------------------
* jd_bias.spice  cascode bias distribution from IREF
* ------------------------------------------------------------------------------------------

* The IREF diode conducts while EN is low, so the pin stays near one V_GS. Only the outputs
* are cut, vbn to vss and vbp and vbpc to vdd.

.subckt jd_bias vdd vss iref en vbp vbpc vbn

* ---- reference diode --------------------------------------------------------------------
* W=25 L=4 as five 5 um fingers; long L keeps its V_GS near that of the W=2 L=8 DAC units
XMref   iref  iref  vss  vss  sky130_fd_pr__nfet_01v8  w=25 l=4 nf=5  ad=4.35 as=4.35 pd=31.74 ps=31.74

* ---- enable -----------------------------------------------------------------------------
* en drives a local inverter, so enb is full swing whatever the source of en
XMinvn  enb   en    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinvp  enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn passes a transmission gate and is clamped to vss while disabled. The nfet is low-Vt
* and 4 um wide because body effect holds a standard one at threshold at ss_cold, where its
* 14 kohm on the DAC and mirror gates kept the bias lines moving after the search started.
XMtgn   iref  en    vbn  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtgp   iref  enb   vbn  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclpn  vbn   enb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- PMOS bias --------------------------------------------------------------------------
* sinks at 4x the reference: 40 uA slews the filter and cascode-gate capacitance of the
* blocks within the settle time of the search
XMsp    vbp   vbn   vss  vss  sky130_fd_pr__nfet_01v8  w=100 l=4 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMsc    vbpc  vbn   vss  vss  sky130_fd_pr__nfet_01v8  w=100 l=4 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* vbp: diode at 1.25 uA per um, the density of every PMOS source on vbp
XMdp    vbp   vbp   vdd  vdd  sky130_fd_pr__pfet_01v8  w=32   l=0.5 nf=4  ad=4.64 as=6.96 pd=33.16 ps=49.74

* vbpc: W/8 diode sets the cascode gate about one overdrive below vbp plus margin
XMdc    vbpc  vbpc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-ups while disabled
XMoffp  vbp   en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffc  vbpc  en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- decoupling -------------------------------------------------------------------------
* kit MIM from each bias line to its rail keeps block kickback off the shared lines
XCbp    vdd   vbp   sky130_fd_pr__cap_mim_m3_1  w=10 l=10
XCbpc   vdd   vbpc  sky130_fd_pr__cap_mim_m3_1  w=10 l=10
XCbn    vbn   vss   sky130_fd_pr__cap_mim_m3_1  w=10 l=10

.ends jd_bias
