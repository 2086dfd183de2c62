* ------------------------------------------------------------------------------------------
* jd_gs.spice  differential gain stage, PA minus REF
* ------------------------------------------------------------------------------------------
*
* PA and REF sit only one NMOS V_GS above vss, so each input first passes a PMOS source
* follower that lifts it by about 0.4 to 0.6 V. The followers' gates are nearly bootstrapped
* and load PA with a few fF only. An nfet_01v8_lvt pair with res_high_po loads follows.
* gp - gn = +A (inp - inn).

.subckt jd_gs vdd vss inp inn gp gn vbp

* ---- local bias -------------------------------------------------------------------------
* 10 uA from vbp into a local NMOS diode
XMb1    nb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8   l=0.5            ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb2    nb    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=2   l=0.3            ad=0.58 as=0.58 pd=4.58  ps=4.58

* follower source diode, 10 uA; its overdrive trades source noise against ss_cold headroom
XMb3    pb    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=2   l=0.3            ad=0.58 as=0.58 pd=4.58  ps=4.58
XMb4    pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5            ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- level-shift followers --------------------------------------------------------------
* 100 uA each (x10 of pb)
XMsp    fp    pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20  l=0.5  nf=2    ad=2.9  as=5.8  pd=20.58 ps=41.16
XMsn    fn    pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20  l=0.5  nf=2    ad=2.9  as=5.8  pd=20.58 ps=41.16

* each follower sits in its own n-well tied to its source, which keeps V_SG near 0.6 V at
* ss_cold; 14 um2 of gate holds its share of the offset near 4 mV
XMfp    vss   inp   fp    fp    sky130_fd_pr__pfet_01v8_lvt w=40  l=0.35 nf=4    ad=5.8  as=8.7  pd=41.16 ps=61.74
XMfn    vss   inn   fn    fn    sky130_fd_pr__pfet_01v8_lvt w=40  l=0.35 nf=4    ad=5.8  as=8.7  pd=41.16 ps=61.74

* ---- pair and loads ---------------------------------------------------------------------
* tail 0.3 mA (x30 of nb)
XMt     cs    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=60  l=0.3  nf=6    ad=8.7  as=11.6 pd=61.74 ps=82.32

* lvt pair leaves the tail 0.1 V above V_dsat with PA at 0.45 V (ff_cold)
XM1     gn    fp    cs    vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.25 nf=2    ad=2.9  as=5.8  pd=20.58 ps=41.16
XM2     gp    fn    cs    vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.25 nf=2    ad=2.9  as=5.8  pd=20.58 ps=41.16

* about 2 kohm: gain 4 at tt, output common mode vdd - 0.35 V, rise near 0.3 ns
XR1     vdd   gn    vss   sky130_fd_pr__res_high_po   w=1   l=5.1
XR2     vdd   gp    vss   sky130_fd_pr__res_high_po   w=1   l=5.1

.ends jd_gs
