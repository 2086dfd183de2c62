jackdaw-edge model_dac: threshold DAC, REF against PA at rest over the codes, DC
* ------------------------------------------------------------------------------------------
* model_dac.sp  DC run of the model fit
* ------------------------------------------------------------------------------------------

* Run by model/fit.py in the run folder, which holds signoff's header and cell netlist.
.include header.spice
.include cells.spice
.include benches/sipm.inc
.include spice/jd_afe.spice

* ---- supply, bias and quiet sensor --------------------------------------------------------
Vdd     vdd  0  {vdd}
Ven     en   0  {vdd}
Xiref   vdd  iref  jd_iref
Xsipm   in   jd_sipm  npe=0 t0=20n

* ---- code bits, set by the sweep ----------------------------------------------------------
Vd0     d0   0  0
Vd1     d1   0  0
Vd2     d2   0  0
Vd3     d3   0  0
Vd4     d4   0  0
Vd5     d5   0  0
Varm    arm  0  {vdd}

Xafe    vdd 0 vdd 0 0 0 in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot  jd_afe
Ctrig   trig 0  50f

.control
setplot const
let supply = 0
let code = 0
let bit = 0
let level = 0
let difference = 0
op
let supply = v(vdd)

* every second code up to 40 covers the baseline and the 0.5 pe code at every corner
while code <= 40
  let bit = 0
  foreach source vd0 vd1 vd2 vd3 vd4 vd5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter $source = $&level
    let bit = bit + 1
  end
  op
  let difference = 1000*(v(xafe.ref) - v(xafe.xcore.pa))
  echo "ref_mv_$&code = $&difference"
  let code = code + 2
end

* ---- REF while searching --------------------------------------------------------------
* ARM low puts the DAC's half unit on REF
alter varm dc = 0
let code = 16
let bit = 0
foreach source vd0 vd1 vd2 vd3 vd4 vd5
  let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
  alter $source = $&level
  let bit = bit + 1
end
op
let difference = 1000*(v(xafe.ref) - v(xafe.xcore.pa))
echo "ref_mv_search_16 = $&difference"
.endc
.end
