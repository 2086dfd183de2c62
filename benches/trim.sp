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

* ---- trip points at code 16 (untrimmed) and at offsets 10 and 20 -------------------------
.control
setplot const
let offsets = vector(3)
let offsets[0] = 0
let offsets[1] = 10
let offsets[2] = 20
let trip_codes = vector(3)
let trip_codes[0] = 16
let trip_codes[1] = baseline + 10
let trip_codes[2] = baseline + 20
.endc

.include benches/trip.inc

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
