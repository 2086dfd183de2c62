jackdaw-edge zin: input impedance of the core at 100 MHz
* ------------------------------------------------------------------------------------------
* zin.sp  input impedance at IN of the whole core
* ------------------------------------------------------------------------------------------

.include benches/afe.inc
.include benches/code.inc
.include benches/search.inc

Ven     enin 0  {vdd}

* The test current enters at the sensor node and the sense source sits between it and the
* pin, so i(vsense) is the current into the macro alone while the sensor stays attached.
Xs      pad  jd_sipm  npe=0
Iac     0    pad  dc 0 ac 1
Vsense  pad  in   0

.control
let code_run = baseline + 10
alterparam code = $&code_run
reset
ac dec 20 1meg 1g
let zmag = mag(v(in)/i(vsense))
let zph = 180/3.14159265*ph(v(in)/i(vsense))
let zin = -1
let zin_deg = -999
meas ac zin find zmag at=100e6
meas ac zin_deg find zph at=100e6
let zin_ohm = zin
echo "zin_ohm = $&zin_ohm"
echo "zin_phase_deg = $&zin_deg"

* ---- curve for the datasheet ------------------------------------------------------------
* A second sweep at 10 points a decade writes the curve, so the figure keeps its own grid.
ac dec 10 1meg 1g
let zin_curve = mag(v(in)/i(vsense))
set curve_plot = $curplot
setplot new
let frequency_hz = real({$curve_plot}.frequency)
let zin_ohm = {$curve_plot}.zin_curve
setscale frequency_hz
set wr_singlescale
set wr_vecnames
wrdata zin_curve.txt zin_ohm
.endc
.end
