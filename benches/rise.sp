jackdaw-edge rise: chain rise time for one pe at the gain-stage output
* ------------------------------------------------------------------------------------------
* rise.sp  10-90 % rise of the gain-stage output
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc
.include benches/search.inc

Ven     enin 0  {vdd}
Xsipm   in   jd_sipm  npe=1 t0=20n

.control
let code_run = baseline + 10
alterparam code = $&code_run
reset
save v(xafe.xcore.gp) v(xafe.xcore.gn)
tran 5p 50n

* ---- differential output, quiet level removed ------------------------------------------
let out = v(xafe.xcore.gp) - v(xafe.xcore.gn)
let out = out - out[0]
let peak = vecmax(abs(out))
let sign = 1
if vecmax(out) < -vecmin(out)
  let sign = -1
end
let rising = sign*out
let low = 0.1*peak
let high = 0.9*peak
meas tran t_low when rising=$&low rise=1
meas tran t_high when rising=$&high rise=1
let rise_ns = (t_high - t_low)*1e9
let out_peak_mv = 1000*peak

echo "out_peak_mv = $&out_peak_mv"
echo "rise_ns = $&rise_ns"
.endc
.end
