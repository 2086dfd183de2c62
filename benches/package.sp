jackdaw-edge package: 1, 3 and 10 pe through bonded supplies and grounds
* ------------------------------------------------------------------------------------------
* package.sp  pulses and a quiet stretch with bond wires on the macro
* ------------------------------------------------------------------------------------------

.include spice/jd_afe.spice
.include benches/sipm.inc
.include benches/bond.inc
.include benches/code.inc
.include benches/search.inc

* ---- timing -----------------------------------------------------------------------------
.param pulse_start  = 150n
.param pulse_period = 300n
.param quiet_length = 1u
.csparam pulse_start  = {pulse_start}
.csparam pulse_period = {pulse_period}
.csparam quiet_length = {quiet_length}

* ---- sensor -----------------------------------------------------------------------------
* 1, 3 and 10 pe, one period apart, from a single 30 pF sensor as in jd_sipm
.subckt jd_sipm_three out tstart=150n period=300n
.param qpe=160f sig=0.4247n
Bsig  0 s  I = {qpe/(sig*sqrt(2*pi))} * (
+        1*exp(-pow(time - tstart, 2)/(2*sig*sig)) +
+        3*exp(-pow(time - tstart - period, 2)/(2*sig*sig)) +
+        10*exp(-pow(time - tstart - 2*period, 2)/(2*sig*sig)))
Cd    s 0  30p
Lw    s m  1n
Rw    m out 1
.ends jd_sipm_three

Xsipm   in   jd_sipm_three  tstart={pulse_start} period={pulse_period}

* ---- board supplies ---------------------------------------------------------------------
* The macro draws from Vdd and Vddo alone. The kit cells sit on vdig and board ground, off
* the bonds.
Vdd     vddb  0  {vdd}
Vddo    vddob 0  {vdd}
Vdig    vdig  0  {vdd}
Xiref   vdig  iref  jd_iref
Ven     enin  0  {vdd}
Xben    enin  0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ---- bonds ------------------------------------------------------------------------------
* Every supply and ground pin has a bond of its own. VSSIN and VSSCL land at the sensor's
* return, which is board ground here.
Xbvdd   vddb  vdd    jd_bond
Xbvss   0     vss    jd_bond
Xbvddo  vddob vddo   jd_bond
Xbvsso  0     vsso   jd_bond
Xbvssin 0     vssin  jd_bond
Xbvsscl 0     vsscl  jd_bond

* ---- channel ----------------------------------------------------------------------------
Xafe    vdd vss vddo vsso vssin vsscl in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot  jd_afe

* ---- output loads -----------------------------------------------------------------------
Ctrig   trig  0  50f
Xtff    trig  vdig 0 0 vdig vdig tq  sky130_fd_sc_hd__dfxtp_1
Xhitld  hit   0 0 vdig vdig hitb    sky130_fd_sc_hd__inv_1

.control
setplot const
let code_run = baseline + 10
alterparam code = $&code_run
reset

* ---- transient --------------------------------------------------------------------------
* A 100 ps ceiling resolves the TRIG pulses, and the bond ringing sets its own steps.
let quiet_start = pulse_start + 2.5*pulse_period
let tstop = quiet_start + quiet_length
save v(trig) v(vdig) v(vss)
tran 100p $&tstop 0 100p

* ---- VSS bounce -------------------------------------------------------------------------
* The macro's VSS against board ground, from just before the first pulse to the end, so
* every TRIG edge and the pulses themselves are inside
let bounce_start = pulse_start - 20n
let vss_abs = abs(v(vss))
let vss_peak = 1
meas tran vss_peak max vss_abs from=$&bounce_start to=$&tstop
let vss_bounce_mv = 1000*vss_peak
echo "vss_bounce_mv = $&vss_bounce_mv"

* ---- rising TRIG edges ------------------------------------------------------------------
let high = v(trig) gt 0.5*v(vdig)
let points = length(high)
let step_up = high[1,points-1] - high[0,points-2]
let rising = (step_up + abs(step_up))/2
let later = time[1,points-1]

* ---- edges per pulse and in the quiet stretch -------------------------------------------
* Each pulse owns one period centred on it; the first also holds the start of the run.
let first_end  = pulse_start + 0.5*pulse_period
let second_end = first_end + pulse_period
let edges_1pe   = floor(mean(rising*(later lt first_end))*(points-1) + 0.5)
let edges_3pe   = floor(mean(rising*(later ge first_end)*(later lt second_end))*(points-1) + 0.5)
let edges_10pe  = floor(mean(rising*(later ge second_end)*(later lt quiet_start))*(points-1) + 0.5)
let edges_quiet = floor(mean(rising*(later ge quiet_start))*(points-1) + 0.5)

echo "edges_1pe = $&edges_1pe"
echo "edges_3pe = $&edges_3pe"
echo "edges_10pe = $&edges_10pe"
echo "edges_quiet = $&edges_quiet"
.endc
.end
