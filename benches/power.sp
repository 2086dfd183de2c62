jackdaw-edge power: idle supply power of the channel
* ------------------------------------------------------------------------------------------
* power.sp  idle supply current from a transient
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc
.include benches/search.inc

Ven     enin 0  {vdd}
Xsipm   in   jd_sipm  npe=0

* The operating point is not trusted for the current, because a failed one silently becomes
* a transient one; the mean is taken over the second half of a quiet transient instead.
.control
let code_run = baseline + 10
alterparam code = $&code_run
reset
save i(vdd) i(vddo) v(vdd)
tran 10p 200n
let supply = i(vdd) + i(vddo)
meas tran supply_ua avg supply from=100n to=200n
let power_mw = -supply_ua*v(vdd)[0]*1e3
let current_ma = -supply_ua*1e3
echo "current_ma = $&current_ma"
echo "power_mw = $&power_mw"
.endc
.end
