jackdaw-edge jitter: comparator first-stage noise over its slope
* ------------------------------------------------------------------------------------------
* jitter.sp  noise at c1p-c1n over the 0.5 pe slope
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc
.include benches/search.inc

Ven     enin 0  {vdd}
Xsipm   in   jd_sipm  npe=1 t0=20n

* .noise needs an input source with an AC value; only the output noise is used
Vnref   nref 0  dc 0 ac 1
Rnref   nref 0  1k

* ngspice devices are silent in transient, so the jitter is the .noise estimate of the
* first-stage output over the transient slope of the same node at the 0.5 pe crossing.
.control
setplot const
let noise_mv = 0

* ---- noise at the balanced point (DAC at the baseline code) ---------------------------
alterparam code = $&baseline
reset
op
noise v(xafe.xcore.c1p, xafe.xcore.c1n) vnref dec 20 10k 10G
* the integrated totals are the current plot once .noise ends
let noise_mv = 1000*onoise_total

* ---- slope at the 0.5 pe crossing -----------------------------------------------------
let code_run = baseline + 10
alterparam code = $&code_run
reset
save v(xafe.xcore.c1p) v(xafe.xcore.c1n)
tran 2p 40n
let stage = v(xafe.xcore.c1p) - v(xafe.xcore.c1n)
let slope = deriv(stage)
meas tran t_cross when stage=0 cross=1
meas tran slope_at find slope at=t_cross
let slope_mvns = abs(slope_at)*1e-6
let jitter_ps = noise_mv/slope_mvns*1000

echo "noise_mv = $&noise_mv"
echo "slope_mvns = $&slope_mvns"
echo "jitter_ps = $&jitter_ps"
.endc
.end
