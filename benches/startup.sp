jackdaw-edge startup: supply ramp with EN low, then EN
* ------------------------------------------------------------------------------------------
* startup.sp  bias branches settled before the search starts
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc

Ven     enin 0  pwl(0 0 2u 0 2.001u {vdd})
Xsipm   in   jd_sipm  npe=0

* The search starts sampling 2 + 64 clock cycles (1.32 us) after EN rises, with its first
* trial code settled by then. Every node is compared with its value 3 us later.
.control
alterparam supply_start = 0
alterparam code = 16
reset
save v(iref) v(xafe.vbp) v(xafe.vbpc) v(xafe.vbn) v(xafe.xcore.pa) v(xafe.rep) v(xafe.ref)
tran 1n 6.4u

meas tran iref_off_v max v(iref) from=1u to=2u
let worst_mv = 0
foreach node xafe.vbp xafe.vbpc xafe.vbn xafe.xcore.pa xafe.rep xafe.ref
  meas tran at_start find v($node) at=3.32u
  meas tran at_end find v($node) at=6.32u
  let error_mv = 1000*abs(at_start - at_end)
  if error_mv > worst_mv
    let worst_mv = error_mv
  end
end

* one tenth of an LSB (about 0.36 mV) is the settling bound
let settled = worst_mv lt 0.36
echo "iref_off_v = $&iref_off_v"
echo "worst_unsettled_mv = $&worst_mv"
echo "settled = $&settled"
.endc
.end
