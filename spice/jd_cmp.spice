* ------------------------------------------------------------------------------------------
* jd_cmp.spice  two-stage comparator with HIT and gated TRIG
* ------------------------------------------------------------------------------------------
*
* HIT rises when inp < inn. The inputs sit near vdd - 0.4 V (the gain stage's loads), so
* the first stage is an NMOS pair with PMOS diode loads. The second stage mirrors the two
* diode currents, one of them through an NMOS mirror, into a single-ended node at three times
* their size. No hysteresis.
* c1p and c1n are pins only so that the jitter bench can probe them in the drawn core.
* Everything from the HIT buffer on runs from vddo and vsso, so its edge currents close
* through the output bonds and not through the analog supply. Its NMOS devices sit in an
* isolated p-well on vsso; without it Magic and LVS merge vsso with vss through the substrate.

.subckt jd_cmp vdd vss vddo vsso inp inn en arm hit trig vbp c1p c1n

* ---- local bias -------------------------------------------------------------------------
XMb1    nb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8   l=0.5            ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb2    nb    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=2   l=0.3            ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- first stage ------------------------------------------------------------------------
* tail 0.16 mA (x16 of nb)
XMt     cs    nb    vss   vss   sky130_fd_pr__nfet_01v8     w=32  l=0.3  nf=16   ad=4.64 as=5.22 pd=36.64 ps=41.22
XM1     c1n   inp   cs    vss   sky130_fd_pr__nfet_01v8_lvt w=8   l=0.15 nf=4    ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2     c1p   inn   cs    vss   sky130_fd_pr__nfet_01v8_lvt w=8   l=0.15 nf=4    ad=1.16 as=1.74 pd=9.16 ps=13.74

* wide lvt diodes: gain near 2, fast c1p and c1n, and 0.15 V across the pair at ss_cold
XMl1    c1n   c1n   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 nf=4    ad=1.74 as=2.61 pd=13.16 ps=19.74
XMl2    c1p   c1p   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 nf=4    ad=1.74 as=2.61 pd=13.16 ps=19.74

* ---- second stage -----------------------------------------------------------------------
XMpa    na    c1n   ps2   vdd   sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 nf=4    ad=1.74 as=2.61 pd=13.16 ps=19.74
* XMpb is three times XMpa and XMnb three times XMna: 0.24 mA into out, which a short pulse
* must carry past the HIT threshold
XMpb    out   c1p   ps2   vdd   sky130_fd_pr__pfet_01v8_lvt w=36  l=0.35 nf=12   ad=5.22 as=6.09 pd=39.48 ps=46.06

* second-stage header
* With EN low the lvt pair above leaks about 1.4 to 2 uA a device at ff, 1.62 V, 85 C even
* with its gates at vdd, so the stage is cut from vdd. A standard-Vt switch leaks far less.
* Wide, so it drops about 20 mV and both mirrors lose the same share.
XMhd    ps2   enb   vdd   vdd   sky130_fd_pr__pfet_01v8     w=40  l=0.15 nf=8    ad=5.8 as=7.25 pd=45.8 ps=57.25
XMna    na    na    vss   vss   sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=2    ad=0.58 as=1.16 pd=4.58 ps=9.16
XMnb    out   na    vss   vss   sky130_fd_pr__nfet_01v8     w=12  l=0.15 nf=6    ad=1.74 as=2.32 pd=13.74 ps=18.32

* ---- power-down -------------------------------------------------------------------------
* With EN low the bias is cut and out would float, so it is pulled to vss: HIT and TRIG rest
* low and the buffers draw no crowbar current. The pull-down only fights leakage.
XMen    enb   en    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15          ad=0.122 as=0.122 pd=1.42 ps=1.42
XMep    enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8     w=1   l=0.15           ad=0.29 as=0.29 pd=2.58  ps=2.58
XMoff   out   enb   vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=0.15           ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- HIT buffer -------------------------------------------------------------------------
* A pulse that only just crosses leaves out near the first inverter's threshold, where the
* inverter is a slow amplifier into hb's wiring, so it is made wide for its gm. The 1:2
* ratio keeps its threshold near 0.87 V.
XMi1n   hb    out   vsso  vsso  sky130_fd_pr__nfet_01v8     w=2   l=0.15           ad=0.58 as=0.58 pd=4.58  ps=4.58
XMi1p   hb    out   vddo  vddo  sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=2    ad=0.58 as=1.16 pd=4.58 ps=9.16
XMi2n   hit   hb    vsso  vsso  sky130_fd_pr__nfet_01v8     w=2   l=0.15           ad=0.58 as=0.58 pd=4.58  ps=4.58
XMi2p   hit   hb    vddo  vddo  sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=2    ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---- TRIG gate --------------------------------------------------------------------------
XMg1n   tb    hit   gm    vsso  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=2    ad=0.58 as=1.16 pd=4.58 ps=9.16
XMg2n   gm    arm   vsso  vsso  sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=2    ad=0.58 as=1.16 pd=4.58 ps=9.16
XMg1p   tb    hit   vddo  vddo  sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=2    ad=0.58 as=1.16 pd=4.58 ps=9.16
XMg2p   tb    arm   vddo  vddo  sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=2    ad=0.58 as=1.16 pd=4.58 ps=9.16

* sized for edges under 100 ps into 50 fF and a flip-flop pin at ss_cold
XMon    trig  tb    vsso  vsso  sky130_fd_pr__nfet_01v8     w=8   l=0.15 nf=4    ad=1.16 as=1.74 pd=9.16 ps=13.74
XMop    trig  tb    vddo  vddo  sky130_fd_pr__pfet_01v8     w=16  l=0.15 nf=8    ad=2.32 as=2.9 pd=18.32 ps=22.9

.ends jd_cmp
