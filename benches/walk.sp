jackdaw-edge walk: trigger time from 1 to 10 pe at the 0.5 pe code
* ------------------------------------------------------------------------------------------
* walk.sp  trigger time at 1 pe and at 10 pe
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc
.include benches/search.inc

.param npe = 1
Ven     enin 0  {vdd}
Xsipm   in   jd_sipm  npe={npe} t0=20n

.control
setplot const
let code_run = baseline + 10
let half = 0.9
let delay_1pe_ns = 0

* ---- 1 pe -------------------------------------------------------------------------------
alterparam code = $&code_run
alterparam npe = 1
reset
save v(trig) v(vdd)
tran 5p 60n
let half = 0.5*v(vdd)[0]
meas tran t_one when v(trig)=$&half rise=1
let delay_1pe_ns = (t_one - 20n)*1e9

* ---- 10 pe ------------------------------------------------------------------------------
alterparam npe = 10
reset
save v(trig) v(vdd)
tran 5p 60n
meas tran t_ten when v(trig)=$&half rise=1

let delay_10pe_ns = (t_ten - 20n)*1e9
let walk_ns = delay_1pe_ns - delay_10pe_ns
echo "delay_1pe_ns = $&delay_1pe_ns"
echo "delay_10pe_ns = $&delay_10pe_ns"
echo "walk_ns = $&walk_ns"
.endc
.end
