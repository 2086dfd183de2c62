jackdaw-edge startup: supply ramp with EN low, then EN
* ------------------------------------------------------------------------------------------
* startup.sp  bias branches settled before the search starts
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc

Ven     enin 0  pwl(0 0 2u 0 2.001u {vdd})
Xsipm   in   jd_sipm  npe=0

.csparam supply = {vdd}

* The search starts its first trial 2 + 64 clock cycles (1.32 us) after EN rises. Each node
* is compared there with its value 3 us later.
.control
alterparam supply_start = 0
alterparam code = 16
reset
save v(iref) v(xafe.vbp) v(xafe.vbpc) v(xafe.vbn) v(xafe.xcore.pa) v(xafe.ref) v(hit) v(trig) i(vdd) i(vddo)
tran 1n 6.4u
meas tran iref_off_v max v(iref) from=1u to=2u

* ---- power-down, supply valid and EN low -----------------------------------------------
let hit_off_v = 9
let trig_off_v = 9
let off_current = 1
meas tran hit_off_v max v(hit) from=1.5u to=2u
meas tran trig_off_v max v(trig) from=1.5u to=2u
let supply_current = i(vdd) + i(vddo)
meas tran off_current avg supply_current from=1.5u to=2u
let off_current_ua = -1e6*off_current

* ---- error at the start of the search against the value 3 us later ---------------------
let input = v(xafe.xcore.pa) - v(xafe.ref)
meas tran vbp_start find v(xafe.vbp) at=3.32u
meas tran vbp_end find v(xafe.vbp) at=6.32u
meas tran vbn_start find v(xafe.vbn) at=3.32u
meas tran vbn_end find v(xafe.vbn) at=6.32u
meas tran vbpc_start find v(xafe.vbpc) at=3.32u
meas tran vbpc_end find v(xafe.vbpc) at=6.32u
meas tran input_start find input at=3.32u
meas tran input_end find input at=6.32u
let vbp_error_mv = 1000*abs(vbp_start - vbp_end)
let vbn_error_mv = 1000*abs(vbn_start - vbn_end)
let vbpc_error_mv = 1000*abs(vbpc_start - vbpc_end)
let input_error_mv = 1000*abs(input_start - input_end)

* Bounds: the current-setting lines vbp and vbn within 0.5 mV, about 1 % of their branch
* currents at a gm/Id of 20 or less; the cascode gate vbpc within 2 mV, which moves PA by
* well under a microvolt; the comparator input PA - REF within 0.1 LSB (0.34 mV).
let settled = (vbp_error_mv lt 0.5) * (vbn_error_mv lt 0.5) * (vbpc_error_mv lt 2) * (input_error_mv lt 0.34)
echo "iref_off_v = $&iref_off_v"
echo "hit_off_v = $&hit_off_v"
echo "trig_off_v = $&trig_off_v"
echo "off_current_ua = $&off_current_ua"
echo "vbp_error_mv = $&vbp_error_mv"
echo "vbn_error_mv = $&vbn_error_mv"
echo "vbpc_error_mv = $&vbpc_error_mv"
echo "input_error_mv = $&input_error_mv"
echo "settled = $&settled"

* ---- power-down at the leakage crossing ---------------------------------------------------
* The fast corner is the only one at 1.98 V. Its run repeats the power-down at 1.62 V and
* 85 C, where the fast low-Vt devices leak most. The temperature goes after reset, which
* would restore the deck's own.
if supply gt 1.9
  alterparam vdd = 1.62
  reset
  option temp = 85
  save i(vdd) i(vddo)
  tran 1n 2u
  let crossing_current = i(vdd) + i(vddo)
  let crossing_off = 1
  meas tran crossing_off avg crossing_current from=1.5u to=2u
  let crossing_off_ua = -1e6*crossing_off
  echo "crossing_off_ua = $&crossing_off_ua"
end
.endc
.end
