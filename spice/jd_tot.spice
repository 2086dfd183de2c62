* ------------------------------------------------------------------------------------------
* jd_tot.spice  time-over-threshold energy converter
* ------------------------------------------------------------------------------------------

* While HIT is high the copy of the clamp's current charges int and the run-down is held
* off. About 10 ns after HIT falls, I_dis runs int down, and ETOT stays high until int
* passes vth. busy (HIT or int above vth) lifts int by a pedestal at each trigger, so every
* event crosses vth, and the reset holds int at vss again once it has crossed.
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
* 1 uA, two and a half DAC units, switched in by the run-down latch
XMdis   dn    vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=5   l=8           ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsw    int   rd    dn    vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- reset ------------------------------------------------------------------------------
* int is held at vss while the converter is idle and while ARM is low. Without it the pedestal's
* fall left int about 75 mV below its floor, tens of ns to recover, and a long HIT during the
* search stacked the standing current's remainder onto int before the channel was armed.
XMrs    int   rst   vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- threshold, about 50 mV ------------------------------------------------------------
XMth    vth   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.8 l=0.5         ad=0.232 as=0.232 pd=2.18 ps=2.18
XRth    vth   vss   vss   sky130_fd_pr__res_high_po  w=0.35 l=22

* ---- comparator -------------------------------------------------------------------------
* PMOS pair, since int and vth sit within 1 V of vss; o2 falls when int is above vth
* W=8 L=2 pair and W=4 L=2 mirror for an offset well inside the 50 mV from floor to vth
XMct    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=0.5         ad=1.16 as=1.16 pd=8.58  ps=8.58
XMp1    d1    int   tail  vdd   sky130_fd_pr__pfet_01v8     w=8   l=2   nf=2    ad=1.16 as=2.32 pd=8.58  ps=17.16
XMp2    d2    vth   tail  vdd   sky130_fd_pr__pfet_01v8     w=8   l=2   nf=2    ad=1.16 as=2.32 pd=8.58  ps=17.16
XMn1    d1    d1    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2           ad=1.16 as=1.16 pd=8.58  ps=8.58
XMn2    d2    d1    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2           ad=1.16 as=1.16 pd=8.58  ps=8.58
XMn3    o2    d2    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=2           ad=1.16 as=1.16 pd=8.58  ps=8.58
XMl3    o2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.5         ad=0.58 as=0.58 pd=4.58  ps=4.58

* With EN low the bias is cut and o2 would float, so it is pulled up: int reads below vth.
XMoff   o2    en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- logic ------------------------------------------------------------------------------
* above
XMan    above o2    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMap    above o2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* HIT, through minimum gates
* Every fF on HIT adds to the edge current on the shared output bonds, which moved a
* neighbour's 1 pe timestamp by up to 3.8 ps with the converter's gates on HIT directly.
XMhn    hitn  hit   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhp    hitn  hit   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgn    hitp  hitn  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgp    hitp  hitn  vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* HIT delayed by about 10 ns on its fall
* At the end of a large event HIT can fall twice within a few ns, since the comparator has
* no hysteresis and its input crosses slowly. Run-down starts on the delayed fall. hsb is
* recharged from a 5 uA source, so the delay follows the bias and not the supply.
XMsn    hsb   hitp  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp    hsb   hitp  hs    vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMss    hs    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=0.5         ad=1.16 as=1.16 pd=8.58  ps=8.58
XCs     hsb   vss   sky130_fd_pr__cap_mim_m3_1  w=5  l=5
* With EN low the 5 uA source is cut and hsb would float into the inverter's threshold, where
* the inverter drew about 5 uA at ss and 85 C, so hsb is pulled up.
XMhe    hsb   en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdn    hitd  hsb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp    hitd  hsb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* quiet = not (hit or delayed hit)
XMq1n   quiet hitp  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMq2n   quiet hitd  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMq1p   qm    hitp  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58
XMq2p   quiet hitd  qm    vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58

* busyb = not (hit or above)
XMb1n   busyb hitp  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb2n   busyb above vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb1p   bm    hitp  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58
XMb2p   busyb above bm    vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58

* pedestal's plate, driven at 3 uA up and 1.5 uA down
* Its 0.14 pC, drawn from vdd within a nanosecond, moved a neighbour's timestamp by several
* ps. Drawn over about 45 ns it does not, and HIT of every event above a few hundred pe
* outlasts it. A shorter HIT ends before int passes vth, and then no conversion starts.
XMpu1   busy  busyb pu    vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpu2   pu    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2.4 l=0.5         ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpd1   busy  busyb pd    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpd2   pd    vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=7.5 l=8           ad=2.175 as=2.175 pd=15.58 ps=15.58

* rst = not (busy and arm), from busyb at once
XMbn    busyn busyb vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbp    busyn busyb vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMr1n   rst   busyn rm    vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMr2n   rm    arm   vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMr1p   rst   busyn vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMr2p   rst   arm   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* run-down latch: rd = above and (quiet or rd)
* Set once HIT has been low for the delay, cleared when int passes vth. A HIT during the
* run-down, such as a photoelectron of the event's own tail or a dark pulse, leaves it set.
XMl1n   rdb   above lm    vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMl2n   lm    quiet vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMl3n   lm    rd    vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMl1p   rdb   above vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMl2p   lp    quiet vdd   vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58
XMl3p   rdb   rd    lp    vdd   sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58
XMrn    rd    rdb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp    rd    rdb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* etotb = not (rd and arm)
XMe1n   etotb rd    em    vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMe2n   em    arm   vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMe1p   etotb rd    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
XMe2p   etotb arm   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- ETOT buffer on the output supply ---------------------------------------------------
XMon    etot  etotb vsso  vsso  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=2   ad=0.58 as=1.16 pd=4.58  ps=9.16
XMop    etot  etotb vddo  vddo  sky130_fd_pr__pfet_01v8     w=8   l=0.15 nf=4   ad=1.16 as=1.74 pd=9.16  ps=13.74

.ends jd_tot
