jackdaw-edge model_tot: ETOT width against copy charge for the model fit
* ------------------------------------------------------------------------------------------
* model_tot.sp  energy converter alone, copy charge 0 to 13 pC
* ------------------------------------------------------------------------------------------

* Run by model/fit.py in the run folder, which holds signoff's header and cell netlist. The
* copy input takes an event-shaped current of known charge (0.4 ns rise, 40 ns decay) in
* place of the core's copy device, and HIT is a bench pulse through a kit buffer.
.include header.spice
.include cells.spice
.include benches/sipm.inc
.include spice/wires/jd_tot_wires.spice

* ---- supply and bias ----------------------------------------------------------------------
Vdd     vdd  0  {vdd}
Ven     en   0  {vdd}
Varm    arm  0  {vdd}
Xiref   vdd  iref  jd_iref
Xbias   vdd  0  iref  en  vbp  vbpc  vbn  jd_bias

* ---- copy current -------------------------------------------------------------------------
* Node charge holds the charge in pC and node onset the start in seconds, so the runs
* below move them by alter. Cdrain stands for the copy device's drain.
Vcharge charge 0  0
Vonset  onset  0  12n
Bcopy   copy   0  I = v(charge)*1e-12/(40n - 0.4n) * (exp(-max(time - v(onset), 0)/40n) -
+                 exp(-max(time - v(onset), 0)/0.4n))
Cdrain  copy   0  5f

* ---- HIT ----------------------------------------------------------------------------------
* High from 11 ns to the time held on node ending, with 0.2 ns ramps, then a kit buffer
Vending ending 0  311n
Bhit    hitin  0  V = {vdd} * min(max((time - 11n)/0.2n, 0), 1) * min(max((v(ending) - time)/0.2n, 0), 1)
Xbhit   hitin  0 0 vdd vdd hit  sky130_fd_sc_hd__buf_2

* ---- converter and its loads --------------------------------------------------------------
Xtot    vdd  0  vdd  0  copy  hit  arm  en  vbn  vbp  etot  jd_tot
Xwtot   0    0    copy  hit  etot  jd_tot_wires
Cetot   etot 0  50f

.control
setplot const
let supply = 0
let half = 0
let index = 0
let runs = 0
let done = 0
op
let supply = v(vdd)
let half = 0.5*supply

* ---- charges at one HIT length, then the pedestal at two more -------------------------
* Each run prints its charge, HIT length, ETOT width and the delay from HIT's fall to ETOT's
* rise. A run with other than one ETOT pulse prints no width, which the fit takes as a fault.
setplot const
compose charges values 0 1 2 4 6 8 10 13 0 0
compose lengths values 300 300 300 300 300 300 300 300 100 500
let runs = length(charges)
while index < runs
  let charge_pc = charges[index]
  let ending_s = (11 + lengths[index])*1e-9
  alter vcharge dc = $&charge_pc
  alter vending dc = $&ending_s
  save v(etot) v(hit)
  tran 0.2n 1.4u 0 1n

  let high = v(etot) gt half
  let points = length(high)
  let change = high[1,points-1] - high[0,points-2]
  let falls = floor(mean((abs(change) - change)/2)*(points-1) + 0.5)
  let rises = floor(mean((abs(change) + change)/2)*(points-1) + 0.5)
  meas tran hit_down when v(hit)=$&half fall=1
  meas tran etot_up when v(etot)=$&half rise=1
  meas tran etot_down when v(etot)=$&half fall=1
  let hit_ns = 1e9*(hit_down - 11n)
  echo tot_charge_$&index = $&charge_pc
  echo tot_hit_$&index = $&hit_ns
  if falls = 1 & rises = 1
    let width = 1e9*(etot_down - etot_up)
    let delay = 1e9*(etot_up - hit_down)
    echo tot_width_$&index = $&width
    echo tot_delay_$&index = $&delay
    let done = done + 1
  else
    echo "tot run $&index: $&rises ETOT rises and $&falls falls, width withheld"
  end
  let index = index + 1
end
echo "tot_runs = $&done"
.endc
.end
