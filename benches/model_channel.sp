jackdaw-edge model_channel: whole channel at the 0.5 pe code, trigger delay against pulse size
* ------------------------------------------------------------------------------------------
* model_channel.sp  transistor delays that the model is compared with
* ------------------------------------------------------------------------------------------

* Run by model/fit.py in the run folder. None of its figures goes into the fit.
.include header.spice
.include cells.spice
.include benches/afe.inc
.include benches/code.inc
.include benches/search.inc

.param npe = 1
Ven     enin 0  {vdd}
Xsipm   in   jd_sipm  npe={npe} t0=20n

.control
setplot const
let code_run = baseline + 10
let index = 0
let t_trig = 0
let delay = 0
echo "code_run = $&code_run"
foreach size 0.8 1 2 3 5 10
  alterparam code = $&code_run
  alterparam npe = $size
  reset
  save v(trig) v(vdd)
  tran 5p 60n
  let half = 0.5*v(vdd)[0]
  let t_trig = -1
  meas tran t_trig when v(trig)=$&half rise=1
  if t_trig > 0
    let delay = (t_trig - 20n)*1e9
    echo "npe_$&index = $size"
    echo "transistor_delay_$&index = $&delay"
  end
  let index = index + 1
end
.endc
.end
