jackdaw-edge energy_gain: ETOT gain from the clamp's copy and the converter
* ------------------------------------------------------------------------------------------
* energy_gain.sp  ETOT gain at 500 and 5000 pe, block schematics
* ------------------------------------------------------------------------------------------

* The preamplifier with its clamp and copy, the bias and the converter, as schematics with
* their wire loads, for mismatch samples. HIT is a bench pulse held for 300 ns, the length
* of a 5000 pe event's HIT, so the gain here leaves out how HIT's length follows the charge.
.include spice/jd_pa.spice
.include spice/wires/jd_pa_wires.spice
.include spice/wires/jd_tot_wires.spice
.include benches/sipm.inc

* ---- supplies and bias ------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Ven     en    0  {vdd}
Varm    arm   0  {vdd}
Xiref   vdd   iref  jd_iref
Xbias   vdd 0 iref en vbp vbpc vbn  jd_bias

* ---- sensor and preamplifier ------------------------------------------------------------
Vamount amount 0  500
Vshape  shape  0  1
Vstart  start  0  10n
Vpark   park   0  1
Xsipm   in  amount shape start park  jd_sipm_event
Xpa     vdd 0 0 0 in pa vbp vbpc copy  jd_pa
Xwpa    in  pa  0  jd_pa_wires
Cgs     pa  0  60f

* ---- HIT and converter ------------------------------------------------------------------
Vhit    hitin 0  pwl(0 0 11n 0 11.2n {vdd} 310n {vdd} 310.2n 0)
Xbhit   hitin 0 0 vdd vdd hit  sky130_fd_sc_hd__buf_2
Xtot    vdd 0 vdd 0 copy hit arm en vbn vbp etot  jd_tot
Xwtot   0 0 copy hit etot  jd_tot_wires
Cetot   etot  0  50f

.control
setplot const
let supply = 0
let w500 = 0
let w5000 = 0
let done = 0
op
let supply = v(vdd)

foreach event 500 5000
  alter vamount dc = $event
  save v(etot)
  tran 0.2n 1.2u 0 1n
  let half = 0.5*supply
  meas tran etot_up when v(etot)=$&half rise=1
  meas tran etot_down when v(etot)=$&half fall=1
  let width = 1e9*(etot_down - etot_up)
  echo etot_width_{$event}pe_ns = $&width
  if $event = 500
    let w500 = width
  else
    let w5000 = width
  end
  let done = done + 1
end

if done = 2
  let gain = (w5000 - w500)/4500
  echo "gain_ns_per_pe = $&gain"
end
.endc
.end
