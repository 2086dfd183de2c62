jackdaw-edge trim: threshold after the search against the programmed offset
* ------------------------------------------------------------------------------------------
* trim.sp  trimmed threshold at offsets 10 and 20, in that corner's pe
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc

Ven     enin 0  {vdd}
.param npe = 1
Xsipm   in   jd_sipm  npe={npe} t0=4n
Itrip   0    in  dc 0

.include benches/search.inc

* ---- trip point at a code -----------------------------------------------------------------
* A DC current into IN moves PA by about Rf per amp. Bisection finds the current where HIT
* rises, between -40 uA and 60 uA (about -2 to 3 pe), to a 0.01 pe step.
.control
setplot const
let pa_rest_dc = 0
let code_run = 0
let low = 0
let high = 0
let middle = 0
let index = 0
let offsets = vector(3)
let offsets[0] = 0
let offsets[1] = 10
let offsets[2] = 20
let trip_mv = vector(3)
op
let pa_rest_dc = v(xafe.xcore.pa)
while index < 3
  if index = 0
    let code_run = 16
  else
    let code_run = baseline + offsets[index]
  end
  if code_run > 63
    let code_run = 63
  end
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = supply*(floor(code_run/2^bit) - 2*floor(code_run/2^(bit+1)))
    alter $source = $&level
    let bit = bit + 1
  end

  let low = -40u
  let high = 60u
  let step = 0
  while step < 14
    let middle = 0.5*(low + high)
    alter itrip = $&middle
    op
    if v(hit) > 0.5*supply
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let middle = 0.5*(low + high)
  alter itrip = $&middle
  op
  let trip_mv[index] = 1000*(pa_rest_dc - v(xafe.xcore.pa))
  alter itrip = 0
  let index = index + 1
end

.endc

* ---- that corner's pe ---------------------------------------------------------------------
* The 1 pe peak at PA from a transient, with this sample's mismatch, sets the pe used below.
.control
setplot const
let pe_mv = 0
alter itrip = 0
save v(xafe.xcore.pa)
tran 20p 16n
let pa_rest = v(xafe.xcore.pa)[0]
let pe_mv = 1000*(pa_rest - vecmin(v(xafe.xcore.pa)))
echo "pe_mv = $&pe_mv"
let trip_pe = trip_mv/pe_mv

* ---- errors against baseline plus programmed offset -------------------------------------
* The programmed offset is 0.05 pe of this corner for each code of OFS.
let offset_pe = trip_pe[0]
let error_10 = trip_pe[1] - 0.05*offsets[1]
let error_20 = trip_pe[2] - 0.05*offsets[2]
let within = (abs(error_10) le 0.1) * (abs(error_20) le 0.1)
let threshold_10_pe = trip_pe[1]
let threshold_20_pe = trip_pe[2]

echo "offset_pe = $&offset_pe"
echo "threshold_10_pe = $&threshold_10_pe"
echo "threshold_20_pe = $&threshold_20_pe"
echo "error_10_pe = $&error_10"
echo "error_20_pe = $&error_20"
echo "within = $&within"
.endc

.end
