jackdaw-edge channel: search from reset, then 0.25 pe and 0.8 pe pulses
* ------------------------------------------------------------------------------------------
* channel.sp  whole channel with the search logic in d_cosim
* ------------------------------------------------------------------------------------------

.include benches/afe.inc

.param offset = 10
.param period = 50n
.param tstart = 4.4u

* ---- clock, enable and offset pins ------------------------------------------------------
Vclkin  clkin 0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Xbclk   clkin 0 0 vdig vdig clk  sky130_fd_sc_hd__buf_2
Ven     enin  0  pwl(0 0 100n 0 100.1n {vdd})
Vo0     ofs0  0  {vdd*(floor(offset/1)  - 2*floor(offset/2))}
Vo1     ofs1  0  {vdd*(floor(offset/2)  - 2*floor(offset/4))}
Vo2     ofs2  0  {vdd*(floor(offset/4)  - 2*floor(offset/8))}
Vo3     ofs3  0  {vdd*(floor(offset/8)  - 2*floor(offset/16))}
Vo4     ofs4  0  {vdd*(floor(offset/16) - 2*floor(offset/32))}

* ---- sensor, pulses only after the search ------------------------------------------------
Xsipm   in    jd_sipm_train  tstart={tstart} period={period} n1=10 a1=0.25 a2=0.8 ntot=20

* Seeded input noise: trnoise cannot be seeded, trrandom repeats with the run's seed. A
* Gaussian current every 1 ns, still above the PA bandwidth, was sized for the comparator
* noise of the jitter bench referred to PA (about 0.8 mV at tt). The bench prints what PA
* carries (pa_noise_mv, 0.9 mV at tt), so it errs noisy.
.param noise_ua = 0.8
Inoise  0 in  dc 0 trrandom(2 1n 0 {noise_ua*1u} 0)

* ---- search logic ---------------------------------------------------------------------
* One threshold at vdd/2 on every bridge into the logic, so HIT is never unknown.
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jd_search_cosim"]

Abin    [ofs4 ofs3 ofs2 ofs1 ofs0 hit en clk] [lo4 lo3 lo2 lo1 lo0 lhit len lclk] bridge_in
Asearch [lo4 lo3 lo2 lo1 lo0 lhit len lclk]
+       [lt5 lt4 lt3 lt2 lt1 lt0 lcal ld5 ld4 ld3 ld2 ld1 ld0] search
About   [ld0 ld1 ld2 ld3 ld4 ld5 lcal] [q0 q1 q2 q3 q4 q5 qcal] bridge_out

* ---- logic outputs through kit buffers into the DAC switches and ARM -------------------
Xq0     q0    0 0 vdig vdig d0   sky130_fd_sc_hd__buf_2
Xq1     q1    0 0 vdig vdig d1   sky130_fd_sc_hd__buf_2
Xq2     q2    0 0 vdig vdig d2   sky130_fd_sc_hd__buf_2
Xq3     q3    0 0 vdig vdig d3   sky130_fd_sc_hd__buf_2
Xq4     q4    0 0 vdig vdig d4   sky130_fd_sc_hd__buf_2
Xq5     q5    0 0 vdig vdig d5   sky130_fd_sc_hd__buf_2
Xqcal   qcal  0 0 vdig vdig arm  sky130_fd_sc_hd__buf_2

* The edge counts need no more than ngspice's default accuracy. The configuration's tighter
* reltol, kept for the noise and jitter benches, made the 5.5 us run on the drawn core overrun
* its 30 minutes.
.options reltol=1e-3

.control
save v(trig) v(arm) v(xafe.xcore.pa) v(xafe.ref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vdd)
tran 1n 5.5u

let half = 0.5*v(vdd)[0]
let points = length(time)

* ---- search completes -----------------------------------------------------------------
let armed_final = v(arm)[points-1] gt half
let cal_done = 0
let t_cal = 1
if armed_final
  meas tran t_cal_done when v(arm)=$&half rise=1
  let cal_done = 1
  let t_cal = t_cal_done
end

* ---- final and last trial code --------------------------------------------------------
let bit0 = v(d0) gt half
let bit1 = v(d1) gt half
let bit2 = v(d2) gt half
let bit3 = v(d3) gt half
let bit4 = v(d4) gt half
let bit5 = v(d5) gt half
let bits = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5
let code_final = bits[points-1]
let t_trial = t_cal - 20*20n
meas tran code_trial find bits at=$&t_trial
meas tran ref_trial find v(xafe.ref) at=$&t_trial
meas tran ref_final find v(xafe.ref) at=4.35u
let baseline_code = code_final - 10

* ---- TRIG edges from the rise of CAL_DONE ---------------------------------------------
let high = v(trig) gt half
let step_up = high[1,points-1] - high[0,points-2]
let rising = (step_up + abs(step_up))/2
let later = time[1,points-1]
let after_cal = later gt t_cal
let t_split = 4.4u + 9.5*50n
let first_group = later lt t_split
let edges_0p25pe = floor(mean(rising*after_cal*first_group)*(points-1) + 0.5)
let edges_0p8pe = floor(mean(rising*after_cal*(1 - first_group))*(points-1) + 0.5)

* ---- that corner's pe and the programmed offset ----------------------------------------
* offset_pe is the DC threshold's rise above the search's edge, ten DAC steps in that corner's
* pe. The threshold a 1 ns pulse meets also holds what the search leaves and the comparator's
* loss, and the threshold bench finds it.
meas tran pa_quiet avg v(xafe.xcore.pa) from=4.2u to=4.37u
let pa_deviation = v(xafe.xcore.pa) - pa_quiet
meas tran pa_noise rms pa_deviation from=4.2u to=4.37u
meas tran pa_low min v(xafe.xcore.pa) from=4.88u to=5.4u
let pe_mv = 1000*(pa_quiet - pa_low)/0.8
let pa_noise_mv = 1000*pa_noise
* REF at the last trial code still holds the DAC's half unit, which ARM takes off. Two units
* in series make it 0.47 to 0.48 of a step, so taking 0.5 reads the LSB about 0.2 % high.
let lsb_mv = 1000*(ref_trial - ref_final)/(code_final - code_trial - 0.5)
let offset_pe = 10*lsb_mv/pe_mv

echo "cal_done = $&cal_done"
echo "edges_0p25pe = $&edges_0p25pe"
echo "edges_0p8pe = $&edges_0p8pe"
echo "baseline_code = $&baseline_code"
echo "final_code = $&code_final"
echo "pe_mv = $&pe_mv"
echo "lsb_mv = $&lsb_mv"
echo "offset_pe = $&offset_pe"
echo "pa_noise_mv = $&pa_noise_mv"
.endc
.end
