* ------------------------------------------------------------------------------------------
* jd_pa.spice  shunt-feedback preamplifier for the SiPM input
* ------------------------------------------------------------------------------------------

* ---- open-loop core ---------------------------------------------------------------------
* The feedback resistor ends on fb and the input gate is gate, so the stability bench can
* put its loop probe between them. jd_pa below ties the two together at IN.
.subckt jd_pa_amp vdd vss vssin vsscl gate fb pa vbp vbpc copy

* input device
* 0.38 mA at gm/Id near 19 gives gm of about 7 mS, which sets Zin. L=0.5 keeps ro near 10 kohm.
* Source and isolated p-well return to vssin, the sensor's ground, so a step of vss against
* the sensor's return does not reach V_GS.
XMin   pa    gate  vssin vssin sky130_fd_pr__nfet_01v8_lvt  w=288 l=0.5  nf=24 ad=41.76 as=45.24 pd=295.0 ps=319.5

* load source, 336 um at 1.25 uA/um
XMld   src   vbpf  vdd   vdd  sky130_fd_pr__pfet_01v8      w=336 l=0.5  nf=28 ad=48.72 as=52.2  pd=344.1 ps=368.7

* load cascode, short and wide so the source keeps its V_SD
XMcas  pa    vbpc  src   vdd  sky130_fd_pr__pfet_01v8      w=336 l=0.25 nf=28 ad=48.72 as=52.2  pd=344.1 ps=368.7

* feedback, about 3.3 kohm
XRf    pa    fb    vss   sky130_fd_pr__res_high_po  w=1    l=9

* load gate filter
* The load mirrors the shared vbp diode about 9:1 (35:1 when the diode ran at 10 uA), so
* the diode's noise reaches PA unless the gate is filtered. The RC corner is near 3 MHz,
* short against the search's settle time.
XRfl   vbp   vbpf  vss   sky130_fd_pr__res_high_po  w=0.35 l=25
XCfl   vbpf  vdd         sky130_fd_pr__cap_mim_m3_1  w=32   l=32

* input clamp
* Past about 8 pe the input device holds PA near vssin while the sensor's charge lifts IN. The
* sense device sees IN - PA, which is zero at rest and below 0.4 V up to about 5 pe, so it
* conducts only in saturation and lifts the clamp gate. The clamp then sinks the sensor's
* current into vsscl, a return of its own bonded at the sensor's, so that neither vss nor
* vssin carries a 20 mA step. The clamp's body stays on the substrate (vss).

* sense, 8 um with its n-well on IN: lifts the clamp gate in about 1 ns, a few fF on PA
XMsen  clamp pa    gate  gate sky130_fd_pr__pfet_01v8      w=8   l=0.15 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16

* clamp, 120 um: 20 mA (5000 pe with a 40 ns decay) at 1.2 to 1.4 V on IN
XMcl   gate  clamp vsscl vss  sky130_fd_pr__nfet_01v8      w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1

* copy for the energy output, one 2 um finger beside the clamp: about 1/65 of its current at
* equal V_DS. Its drain leaves the core, and a mirror outside holds it near 0.9 to 1.6 V.
XMcp   copy  clamp vsscl vss  sky130_fd_pr__nfet_01v8      w=2   l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* gate pull-down, 50 kohm in four pieces: the gate stays low until IN - PA passes about
* 0.6 V, and lets go in about 10 ns. It ends on vsscl, so the gate rests at the clamp's
* source whatever the two grounds do.
XRcl1  vsscl pull1 vss   sky130_fd_pr__res_high_po  w=0.35 l=12.5
XRcl2  pull2 pull1 vss   sky130_fd_pr__res_high_po  w=0.35 l=12.5
XRcl3  pull2 pull3 vss   sky130_fd_pr__res_high_po  w=0.35 l=12.5
XRcl4  clamp pull3 vss   sky130_fd_pr__res_high_po  w=0.35 l=12.5

.ends jd_pa_amp

* ---- closed loop ------------------------------------------------------------------------
.subckt jd_pa vdd vss vssin vsscl in pa vbp vbpc copy
Xamp   vdd   vss   vssin vsscl in    in    pa    vbp   vbpc  copy  jd_pa_amp
.ends jd_pa
