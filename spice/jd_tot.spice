* ------------------------------------------------------------------------------------------
* jd_tot.spice  time-over-threshold energy converter
* ------------------------------------------------------------------------------------------

* While HIT is high the copy of the clamp's current charges int and the run-down is held
* off. When HIT falls, I_dis runs int down, and ETOT stays high until int passes vth. busy
* (HIT or int above vth) lifts int by a pedestal at each trigger, so every event crosses
* vth, and drops it again once int has crossed, so the loop latches off.
.subckt jd_tot vdd vss vddo vsso copy hit arm en vbn vbp etot

* ---- copy mirror, 20:1 ------------------------------------------------------------------
* The diode is lvt and wide, so copy stays within a few tenths of a volt of IN while the
* clamp conducts. The copy's share of the clamp current then holds from 500 to 5000 pe,
* because at L=0.15 that share follows the two drains' difference. L=1 keeps the 20:1
* from following the output's V_SD.
XMdi    copy  copy  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=400 l=1   nf=20  ad=58.0 as=63.8 pd=405.8 ps=446.38
XMmo    mo    copy  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=20  l=1           ad=5.8  as=5.8  pd=40.58 ps=40.58

* output cascode
* Its gate sits one diode drop below vdd, so mo stays near copy while int rises.
XMmc    int   vcas  mo    vdd   sky130_fd_pr__pfet_01v8_lvt w=20  l=0.35        ad=5.8  as=5.8  pd=40.58 ps=40.58
XMvc    vcas  vcas  vdd   vdd   sky130_fd_pr__pfet_01v8     w=8   l=0.5         ad=2.32 as=2.32 pd=16.58 ps=16.58
XMvs    vcas  vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=5   l=8           ad=1.45 as=1.45 pd=10.58 ps=10.58

* standing current
* Unbiased, the diode's gate takes about 1 pC to reach a working V_SG, more than the copy
* of a 500 pe event, and gives it back too slowly to count. So the diode is held at 2 uA,
* and 90 % of the output's share of it is taken off mo. The rest integrates during HIT, a
* few ns of width, which the pedestal already carries.
XMsb    copy  vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=10  l=8           ad=2.9  as=2.9  pd=20.58 ps=20.58
XMso    mo    vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=0.45 l=8          ad=0.131 as=0.131 pd=1.48 ps=1.48

* ---- integrator and pedestal ------------------------------------------------------------
XCint   int   vss   sky130_fd_pr__cap_mim_m3_1  w=22 l=22
XCped   int   busy  sky130_fd_pr__cap_mim_m3_1  w=6  l=6

* ---- run-down ---------------------------------------------------------------------------
* 1 uA, two and a half DAC units; the switch opens while HIT is high
XMdis   dn    vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=5   l=8           ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsw    int   hitb  dn    vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- threshold, 1 uA into 50 kohm -------------------------------------------------------
XMth    vth   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.8 l=0.5         ad=0.232 as=0.232 pd=2.18 ps=2.18
XRth    vth   vss   vss   sky130_fd_pr__res_high_po  w=0.35 l=22

* ---- comparator -------------------------------------------------------------------------
* PMOS pair, since int and vth sit within 1 V of vss; o2 falls when int is above vth
XMct    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=0.5         ad=1.16 as=1.16 pd=8.58  ps=8.58
XMp1    d1    int   tail  vdd   sky130_fd_pr__pfet_01v8     w=4   l=1           ad=1.16 as=1.16 pd=8.58  ps=8.58
XMp2    d2    vth   tail  vdd   sky130_fd_pr__pfet_01v8     w=4   l=1           ad=1.16 as=1.16 pd=8.58  ps=8.58
XMn1    d1    d1    vss   vss   sky130_fd_pr__nfet_01v8     w=2   l=1           ad=0.58 as=0.58 pd=4.58  ps=4.58
XMn2    d2    d1    vss   vss   sky130_fd_pr__nfet_01v8     w=2   l=1           ad=0.58 as=0.58 pd=4.58  ps=4.58
XMn3    o2    d2    vss   vss   sky130_fd_pr__nfet_01v8     w=2   l=1           ad=0.58 as=0.58 pd=4.58  ps=4.58
XMl3    o2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5         ad=0.58 as=0.58 pd=4.58  ps=4.58

* With EN low the bias is cut and o2 would float, so it is pulled up: int reads below vth.
XMoff   o2    en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- logic ------------------------------------------------------------------------------
* above
XMan    above o2    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMap    above o2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* hitb, HIT's fall held back about 10 ns
* At the end of a large event HIT can fall twice within a few ns, since the comparator has
* no hysteresis and its input crosses slowly. Run-down and ETOT start on the delayed fall,
* so such a fall gives one ETOT pulse and not a 1 ns sliver first.
XMsn    hsb   hit   vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMsp    hsb   hit   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=4          ad=0.122 as=0.122 pd=1.42 ps=1.42
XCs     hsb   vss   sky130_fd_pr__cap_mim_m3_1  w=5  l=5
XMdn    hitd  hsb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp    hitd  hsb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMhn    hitb  hitd  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhp    hitb  hitd  vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* busy = hit or above, into the pedestal's plate
XMb1n   busyb hit   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb2n   busyb above vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb1p   bm    hit   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58
XMb2p   busyb above bm    vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58
XMbin   busy  busyb vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMbip   busy  busyb vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58

* etotb = not (above and not delayed hit and arm)
XMe1n   etotb above e1    vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMe2n   e1    hitb  e2    vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMe3n   e2    arm   vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMe1p   etotb above vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMe2p   etotb hitb  vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMe3p   etotb arm   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- ETOT buffer on the output supply ---------------------------------------------------
XMon    etot  etotb vsso  vsso  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=2   ad=0.58 as=1.16 pd=4.58  ps=9.16
XMop    etot  etotb vddo  vddo  sky130_fd_pr__pfet_01v8     w=8   l=0.15 nf=4   ad=1.16 as=1.74 pd=9.16  ps=13.74

.ends jd_tot
