jackdaw-edge model_energy: whole channel's ETOT width at 2000 pe for the model comparison
* ------------------------------------------------------------------------------------------
* model_energy.sp  transistor ETOT width that the model is compared with
* ------------------------------------------------------------------------------------------

* Run by model/fit.py in the run folder. The channel, its bonds and loads are those of the
* energy bench, with one event of 2000 pe (40 ns decay) at the 0.5 pe code. None of its
* figures goes into the fit.
.include header.spice
.include cells.spice
.include spice/jd_afe.spice
.include benches/sipm.inc
.include benches/bond.inc
.include benches/code.inc
.include benches/search.inc

* ---- sensor -------------------------------------------------------------------------------
Vamount amount 0  2000
Vshape  shape  0  1
Vstart  start  0  10n
Vpark   park   0  1
Xsipm   in  amount shape start park  jd_sipm_event

* ---- board supplies -----------------------------------------------------------------------
Vdd     vddb  0  {vdd}
Vddo    vddob 0  {vdd}
Vdig    vdig  0  {vdd}
Xiref   vdig  iref  jd_iref
Ven     enin  0  {vdd}
Xben    enin  0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ---- bonds --------------------------------------------------------------------------------
Xbvdd   vddb  vdd    jd_bond
Xbvss   0     vss    jd_bond
Xbvddo  vddob vddo   jd_bond
Xbvsso  0     vsso   jd_bond
Xbvsscl 0     vsscl  jd_bond
Xbvssin 0     vssin  jd_bond

* ---- channel and loads --------------------------------------------------------------------
Xafe    vdd vss vddo vsso vssin vsscl in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot  jd_afe
Ctrig   trig  0  50f
Xtff    trig  vdig 0 0 vdig vdig tq  sky130_fd_sc_hd__dfxtp_1
Xhitld  hit   0 0 vdig vdig hitb    sky130_fd_sc_hd__inv_1
Cetot   etot  0  50f
Xetld   etot  0 0 vdig vdig etotb   sky130_fd_sc_hd__inv_1

.control
setplot const
let code_run = baseline + 10
let half = 0.5*supply
let falls = 0
let width = 0
let start = 0
echo "code_run = $&code_run"
alterparam code = $&code_run
reset

* ---- one event from rest --------------------------------------------------------------
* The width is printed only for exactly one ETOT pulse. etot_start is ETOT's rise after
* TRIG's, which HIT's length sets.
save v(trig) v(etot)
tran 0.2n 1.2u 0 1n
let high = v(etot) gt half
let points = length(high)
let change = high[1,points-1] - high[0,points-2]
let falls = floor(mean((abs(change) - change)/2)*(points-1) + 0.5)
meas tran trig_up when v(trig)=$&half rise=1
meas tran etot_up when v(etot)=$&half rise=1
meas tran etot_down when v(etot)=$&half fall=1
if falls = 1
  let width = 1e9*(etot_down - etot_up)
  let start = 1e9*(etot_up - trig_up)
  echo "etot_width_2000pe_ns = $&width"
  echo "etot_start_2000pe_ns = $&start"
else
  echo "etot_2000pe: $&falls ETOT falls, width withheld"
end
.endc
.end
