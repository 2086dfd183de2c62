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
* 10 uA from vbp into a local NMOS diode. Each mirror is drawn in fingers of its reference's
* width (the tail in 4 um, the follower sources in 2 um), because the kit's models are binned
* by finger width.
XMb1    nb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8   l=0.5            ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb2    nb    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=0.3            ad=1.16 as=1.16 pd=8.58  ps=8.58

* follower source diode, 10 uA; its overdrive trades source noise against ss_cold headroom
XMb3    pb    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=0.3            ad=1.16 as=1.16 pd=8.58  ps=8.58
XMb4    pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5            ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- level-shift followers --------------------------------------------------------------
* 100 uA each (x10 of pb)
XMsp    fp    pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20  l=0.5  nf=10   ad=2.9 as=3.48 pd=22.9 ps=27.48
XMsn    fn    pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=20  l=0.5  nf=10   ad=2.9 as=3.48 pd=22.9 ps=27.48

* each follower sits in its own n-well tied to its source. W=14 sets V_SG high enough that
* the tail keeps 130 mV above V_dsat at ff, 1.62 V and 85 C, and low enough that the
* follower sources keep 165 mV at ss_cold; 4.9 um2 of gate gives about 5 mV of offset each
XMfp    vss   inp   fp    fp    sky130_fd_pr__pfet_01v8_lvt w=14  l=0.35 nf=8    ad=2.03 as=2.538 pd=16.32 ps=20.4
XMfn    vss   inn   fn    fn    sky130_fd_pr__pfet_01v8_lvt w=14  l=0.35 nf=8    ad=2.03 as=2.538 pd=16.32 ps=20.4

* ---- pair and loads ---------------------------------------------------------------------
* tail 0.3 mA (x30 of nb), wide for a low V_dsat
XMt     cs    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=120 l=0.3  nf=30   ad=17.4 as=18.56 pd=128.7 ps=137.3

* lvt pair, small to keep its gate off the followers' bandwidth
XM1     gn    fp    cs    vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.25 nf=8    ad=2.9 as=3.625 pd=22.32 ps=27.9
XM2     gp    fn    cs    vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.25 nf=8    ad=2.9 as=3.625 pd=22.32 ps=27.9

* about 2 kohm: gain 4 at tt, output common mode vdd - 0.35 V, rise near 0.3 ns
XR1     vdd   gn    vss   sky130_fd_pr__res_high_po   w=1   l=5.1
XR2     vdd   gp    vss   sky130_fd_pr__res_high_po   w=1   l=5.1

.ends jd_gs
