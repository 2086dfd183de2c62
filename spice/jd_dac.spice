* ------------------------------------------------------------------------------------------
* jd_dac.spice  6-bit current-steering threshold DAC
* ------------------------------------------------------------------------------------------

.subckt jd_dac vdd vss vssin rep ref d0 d1 d2 d3 d4 d5 arm vbn vbp

* vbp is left unused. A source on vbp would drift about 5 % against the vbn units over the
* corners (0.8 code at the baseline), so REF is fed from a mirror of the units themselves.

* ---- threshold resistor and filter --------------------------------------------------------
* LSB = I_u R_th, sized on the drawn core's extraction to 0.0506 of its 1 pe peak at PA at tt
* (65.8 mV, so 3.33 mV). I_u is fixed by IREF while the peak follows the input device's gm,
* which falls with temperature, so the LSB in pe is 3.9 % lower at ss_cold and 7.7 % higher at
* ss_hot. The 1.2 % above 0.05 keeps the trim at ss_cold and offset 31 inside its 0.1 pe.
* Trim it by the length of XRth alone (about 230 ohm per um at w=1.41, plus 0.22 kohm of heads).
XRth    rep   ref   vss   sky130_fd_pr__res_high_po    w=1.41 l=34.71
* R_th C_ref near 17 ns; C_ref returns to vssin, so REF follows the sensor's ground as PA does
XCref   ref   vssin       sky130_fd_pr__cap_mim_m3_1   w=32   l=32

* ---- REF source ---------------------------------------------------------------------------
* Four sink units feed a pfet diode of four units, mirrored 1:4 into REF, so the source is
* 16 sink units at every corner. W=4 L=4 keeps the pfet mismatch near 0.2 LSB of baseline
* shift and the ratio flat from VSD 0.7 V to 1.7 V.
XMr0    pg    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMr1    pg    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMr2    pg    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMr3    pg    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMd0    pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMd1    pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMd2    pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMd3    pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs0    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs1    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs2    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs3    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs4    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs5    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs6    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs7    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs8    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs9    ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs10   ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs11   ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs12   ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs13   ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs14   ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMs15   ref   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=4     ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- unit sinks ---------------------------------------------------------------------------
* Group k holds 2^k units, one instance each so that every unit mismatches on its own.
* W=2 L=8 carries about 0.4 uA from vbn with a quarter of the spread of a W=1 L=4 unit.
XU0_0   s0    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58

XU1_0   s1    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU1_1   s1    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58

XU2_0   s2    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU2_1   s2    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU2_2   s2    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU2_3   s2    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58

XU3_0   s3    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU3_1   s3    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU3_2   s3    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU3_3   s3    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU3_4   s3    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU3_5   s3    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU3_6   s3    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU3_7   s3    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58

XU4_0   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_1   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_2   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_3   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_4   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_5   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_6   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_7   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_8   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_9   s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_10  s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_11  s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_12  s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_13  s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_14  s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU4_15  s4    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58

XU5_0   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_1   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_2   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_3   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_4   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_5   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_6   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_7   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_8   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_9   s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_10  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_11  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_12  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_13  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_14  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_15  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_16  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_17  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_18  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_19  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_20  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_21  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_22  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_23  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_24  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_25  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_26  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_27  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_28  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_29  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_30  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XU5_31  s5    vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- steering switches --------------------------------------------------------------------
* d_k high steers group k to REF, low to REP, so the replica carries 47.5 units at any code.
* The wider pair on bits 4 and 5 keeps the drop small at 13 uA.
XSr0    ref   d0    s0    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XSp0    rep   db0   s0    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XSr1    ref   d1    s1    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XSp1    rep   db1   s1    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XSr2    ref   d2    s2    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XSp2    rep   db2   s2    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XSr3    ref   d3    s3    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XSp3    rep   db3   s3    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XSr4    ref   d4    s4    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSp4    rep   db4   s4    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSr5    ref   d5    s5    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XSp5    rep   db5   s5    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- half step on ARM ---------------------------------------------------------------------
* While ARM is low, as during the search, a half unit sinks from REF. ARM moves it to REP, so
* the armed threshold sits half a step below the codes the search tried, and the search's edge
* then lies within half a step either side of the baseline, not between 0 and 1 step above it.
* Two units in series carry about half a unit and can sit in the units' array.
XUh0    sh    vbn   shm   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XUh1    shm   vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=8     ad=0.58  as=0.58  pd=4.58  ps=4.58
XShr    ref   armb  sh    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XShp    rep   arm   sh    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIna    armb  arm   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIpa    armb  arm   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ---- local inverters ----------------------------------------------------------------------
XIn0    db0   d0    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIp0    db0   d0    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIn1    db1   d1    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIp1    db1   d1    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIn2    db2   d2    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIp2    db2   d2    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIn3    db3   d3    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIp3    db3   d3    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIn4    db4   d4    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIp4    db4   d4    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIn5    db5   d5    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XIp5    db5   d5    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends jd_dac
