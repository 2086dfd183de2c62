* ------------------------------------------------------------------------------------------
* jd_parep.spice  quarter-scale preamplifier replica for the baseline
* ------------------------------------------------------------------------------------------

* ---- open-loop core ---------------------------------------------------------------------
* Split as jd_pa_amp is, so the stability bench can open the loop between fb and gate.
.subckt jd_parep_amp vdd vss vssin gate fb rep vbp vbpc

* input device, W/4, on vssin as in jd_pa
XMin   rep   gate  vssin vssin sky130_fd_pr__nfet_01v8_lvt  w=72  l=0.5  nf=6  ad=10.44 as=13.92 pd=73.74 ps=98.32

* load source, W/4
XMld   src   vbpf  vdd   vdd  sky130_fd_pr__pfet_01v8      w=84  l=0.5  nf=7  ad=13.92 as=13.92 pd=98.32 ps=98.32

* DAC draw return
* The threshold DAC always sinks 47.5 units (about 19 uA) from REP. This 20 uA source returns
* that current, so the input device runs at the main device's density and REP sits at PA.
XMdac  src   vbpf  vdd   vdd  sky130_fd_pr__pfet_01v8      w=16  l=0.5  nf=2  ad=2.32  as=4.64  pd=16.58 ps=33.16

* cascode for both sources
XMcas  rep   vbpc  src   vdd  sky130_fd_pr__pfet_01v8      w=100 l=0.25 nf=8  ad=14.5  as=18.12 pd=102.3 ps=127.9

* feedback, 4 Rf as four copies of the main resistor
XRf1   rep   f1    vss   sky130_fd_pr__res_high_po  w=1    l=9
XRf2   f1    f2    vss   sky130_fd_pr__res_high_po  w=1    l=9
XRf3   f2    f3    vss   sky130_fd_pr__res_high_po  w=1    l=9
XRf4   f3    fb    vss   sky130_fd_pr__res_high_po  w=1    l=9

* input load
* C_rep of about 4 pF stands in for the sensor. 2 pF also passes, but leaves less phase
* margin for the DAC's capacitance at REP, because the output load is not scaled by 1/4.
XCrep  gate  vssin       sky130_fd_pr__cap_mim_m3_1  w=45   l=45

* load gate filter
XRfl   vbp   vbpf  vss   sky130_fd_pr__res_high_po  w=0.35 l=25
XCfl   vbpf  vdd         sky130_fd_pr__cap_mim_m3_1  w=16   l=16

.ends jd_parep_amp

* ---- closed loop ------------------------------------------------------------------------
.subckt jd_parep vdd vss vssin rep vbp vbpc
Xamp   vdd   vss   vssin gate  gate  rep   vbp   vbpc  jd_parep_amp
.ends jd_parep
