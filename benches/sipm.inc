* ------------------------------------------------------------------------------------------
* sipm.inc  SiPM sensor model and channel stimulus
* ------------------------------------------------------------------------------------------
*
* One photoelectron is 160 fC of Gaussian current, 1 ns FWHM (sigma 0.4247 ns), from a
* 30 pF terminal capacitance that reaches the pin through 1 nH and 1 ohm. Current flows into
* the pin, so IN rises and PA falls.

* ---- single pulse -----------------------------------------------------------------------
.subckt jd_sipm out npe=1 t0=10n
.param qpe=160f sig=0.4247n
Bsig  0 s  I = {npe*qpe/(sig*sqrt(2*pi))} * exp(-((time-t0)*(time-t0))/(2*sig*sig))
Cd    s 0  30p
Lw    s m  1n
Rw    m out 1
.ends jd_sipm

* ---- pulse train ------------------------------------------------------------------------
* n1 pulses of a1 pe, then pulses of a2 pe, every period from tstart, ntot in all. The window
* closes half a period after the last pulse and the amplitude switches half a period before
* pulse n1 + 1, so neither edge falls inside a pulse.
.subckt jd_sipm_train out tstart=1u period=200n n1=10 a1=0.25 a2=0.8 ntot=20
.param qpe=160f sig=0.4247n
Bsig  0 s  I = (time > tstart-5*sig) * (time < tstart+(ntot-0.5)*period) *
+        ((time - tstart) < (n1 - 0.5)*period ? a1 : a2) * {qpe/(sig*sqrt(2*pi))} *
+        exp(-pow(time - tstart - period*floor((time - tstart)/period + 0.5), 2)/(2*sig*sig))
Cd    s 0  30p
Lw    s m  1n
Rw    m out 1
.ends jd_sipm_train

* ---- large event with a trailing pulse ----------------------------------------------------
* Node amount holds the size in pe, shape selects a 1 ns pulse (0) or a scintillation event
* (1) with a rise of about 0.75 ns (10-90 %) and a 40 ns decay, start holds the pulse's centre or
* the event's onset in seconds, and probe the centre of a trailing 1 pe pulse. They are DC
* sources in the deck, so .control moves them by alter between runs with no reset. A second
* event of size2 pe starts at start2 s where start2 is above 0.
.subckt jd_sipm_event out amount shape start probe rise=0.4n decay=40n size2=0 start2=0
.param qpe=160f sig=0.4247n
Bsig  0 s  I = (v(shape) > 0.5 ?
+        v(amount)*{qpe}/({decay}-{rise}) * (exp(-max(time - v(start), 0)/{decay}) -
+        exp(-max(time - v(start), 0)/{rise})) :
+        v(amount)*{qpe/(sig*sqrt(2*pi))} * exp(-pow(time - v(start), 2)/(2*sig*sig))) +
+        {qpe/(sig*sqrt(2*pi))} * exp(-pow(time - v(probe), 2)/(2*sig*sig)) +
+        ({start2} > 0 ? {size2*qpe/(decay-rise)} * (exp(-max(time - {start2}, 0)/{decay}) -
+        exp(-max(time - {start2}, 0)/{rise})) : 0)
Cd    s 0  30p
Lw    s m  1n
Rw    m out 1
.ends jd_sipm_event

* ---- reference current ------------------------------------------------------------------
* 10 uA with 10 Mohm in parallel, from vdd into the IREF pin
.subckt jd_iref vdd out
Iref  vdd out 10u
Rpar  vdd out 10meg
.ends jd_iref
