jackdaw-edge trim: threshold after the search against the programmed offset
* ------------------------------------------------------------------------------------------
* trim.sp  trimmed threshold at offsets 0 to 31, in that corner's pe
* ------------------------------------------------------------------------------------------

* The macro holds the drawn core's extraction, so the trip points and that corner's pe come
* from the same devices with the same mismatch draws.
.include benches/afe.inc
.include benches/code.inc

* Almost every operating point of the trip search fails plain Newton iteration within its 100
* iterations and then converges by gmin stepping (design notes, 2.16). noopiter goes to gmin
* stepping at once and skips those 100 iterations; on sample 15 at ss_cold the nine printed
* figures were the same to every digit with and without it.
.options noopiter

Ven     enin 0  {vdd}
.param npe = 1
Xsipm   in   jd_sipm  npe={npe} t0=4n
Itrip   0    in  dc 0

.include benches/search.inc

* ---- trip points at code 16 (untrimmed) and at offsets 0, 10, 20 and 31 ----------------
.control
setplot const
let offsets = vector(4)
let offsets[0] = 0
let offsets[1] = 10
let offsets[2] = 20
let offsets[3] = 31
let trip_codes = vector(5)
let trip_codes[0] = 16
let trip_codes[1] = baseline
let trip_codes[2] = baseline + 10
let trip_codes[3] = baseline + 20
let trip_codes[4] = baseline + 31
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
* The programmed offset is 0.05 pe of this corner for each code of OFS. Codes above 63 clip,
* which trip.inc does too, so a baseline above 32 shows as an error at offset 31.
let offset_pe = trip_pe[0]
let error_0 = trip_pe[1] - 0.05*offsets[0]
let error_10 = trip_pe[2] - 0.05*offsets[1]
let error_20 = trip_pe[3] - 0.05*offsets[2]
let error_31 = trip_pe[4] - 0.05*offsets[3]
let within_0 = abs(error_0) le 0.1
let within_10 = abs(error_10) le 0.1
let within_20 = abs(error_20) le 0.1
let within_31 = abs(error_31) le 0.1
let within = within_0 * within_10 * within_20 * within_31
let lsb_pe = (trip_pe[4] - trip_pe[1])/31

echo "offset_pe = $&offset_pe"
echo "lsb_pe = $&lsb_pe"
echo "error_0_pe = $&error_0"
echo "error_10_pe = $&error_10"
echo "error_20_pe = $&error_20"
echo "error_31_pe = $&error_31"
echo "within_0 = $&within_0"
echo "within_10 = $&within_10"
echo "within_20 = $&within_20"
echo "within_31 = $&within_31"
echo "within = $&within"
.endc

.end
