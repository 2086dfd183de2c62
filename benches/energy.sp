jackdaw-edge energy: ETOT width against charge on bonded supplies
* ------------------------------------------------------------------------------------------
* energy.sp  ETOT width, dead time and int swing from 1 to 5000 pe
* ------------------------------------------------------------------------------------------

.include spice/jd_afe.spice
.include benches/sipm.inc
.include benches/bond.inc
.include benches/code.inc
.include benches/search.inc

* start of a second 1000 pe event (make energy-pileup); 0, none, in every row's run
.param pileup = 0

* ---- sensor -----------------------------------------------------------------------------
Vamount amount 0  1
Vshape  shape  0  0
Vstart  start  0  10n
Vpark   park   0  1
Xsipm   in  amount shape start park  jd_sipm_event  size2=1000 start2={pileup}

Vpile   pilev  0  {pileup}

* ---- board supplies ---------------------------------------------------------------------
Vdd     vddb  0  {vdd}
Vddo    vddob 0  {vdd}
Vdig    vdig  0  {vdd}
Xiref   vdig  iref  jd_iref
Ven     enin  0  {vdd}
Xben    enin  0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ---- bonds, as in the neighbours bench ----------------------------------------------------
Xbvdd   vddb  vdd    jd_bond
Xbvss   0     vss    jd_bond
Xbvddo  vddob vddo   jd_bond
Xbvsso  0     vsso   jd_bond
Xbvsscl 0     vsscl  jd_bond
Xbvssin 0     vssin  jd_bond

* ---- channel ----------------------------------------------------------------------------
Xafe    vdd vss vddo vsso vssin vsscl in iref en d0 d1 d2 d3 d4 d5 arm hit trig etot  jd_afe
Ctrig   trig  0  50f
Xtff    trig  vdig 0 0 vdig vdig tq  sky130_fd_sc_hd__dfxtp_1
Xhitld  hit   0 0 vdig vdig hitb    sky130_fd_sc_hd__inv_1
Cetot   etot  0  50f
Xetld   etot  0 0 vdig vdig etotb   sky130_fd_sc_hd__inv_1

* ---- pedestal reference -----------------------------------------------------------------
* A second converter on the channel's HIT with nothing on its copy input: its ETOT is the
* pedestal's width alone, for the 1 pe row.
Xiref2  vdig  iref2  jd_iref
Xbias2  vdd vss iref2 en vbp2 vbpc2 vbn2  jd_bias
Xped    vdd vss vddo vsso idle hit arm en vbn2 vbp2 etotp  jd_tot
Cetotp  etotp 0  65f

.control
setplot const
let code_run = baseline + 10
alterparam code = $&code_run
reset

* ---- settings and results ---------------------------------------------------------------
let half = 0.5*supply
let window = 0
let size = 0
let width = 0
let dead = 0
let swing = 0
let previous = -1
let falls = 0
let w1 = 0
let w10 = 0
let wped = -1
let w500 = 0
let w1000 = 0
let w2000 = 0
let w3000 = 0
let w4000 = 0
let w5000 = 0
let dead_worst = 0
let swing_5000 = 0
let measured = 0
let pile = 0
op
let pile = v(pilev)

* ---- pile-up run: two 1000 pe events, the second during the first one's ETOT ------------
if pile > 0
  alter vamount dc = 1000
  alter vshape dc = 1
  save v(trig) v(etot) v(hit) v(xafe.xtot.int)
  tran 0.2n 2.5u 0 1n
  let high = v(etot) gt half
  let points = length(high)
  let change = high[1,points-1] - high[0,points-2]
  let later = 1e9*time[1,points-1]
  let index = 0
  while index < points - 1
    if change[index] > 0.5
      let edge = later[index]
      echo "pileup_etot_rise_ns = $&edge"
    end
    if change[index] < -0.5
      let edge = later[index]
      echo "pileup_etot_fall_ns = $&edge"
    end
    let index = index + 1
  end
  let top = vecmax(v(xafe.xtot.int))
  echo "pileup_int_peak_v = $&top"
  let measured = -1
end

* ---- events, each from rest ------------------------------------------------------------
if pile = 0
foreach event 1 10 500 1000 2000 3000 4000 5000
  let size = $event
  alter vamount dc = $&size
  alter vshape dc = 0
  let window = 600n
  if size > 50
    alter vshape dc = 1
    let window = 1.6u
  end
  save v(trig) v(etot) v(etotp) v(xafe.xtot.int) v(hit)
  tran 0.2n $&window 0 1n

  * ETOT edges, with the first TRIG rise as the event's time
  meas tran trig_up when v(trig)=$&half rise=1
  meas tran etot_up when v(etot)=$&half rise=1
  meas tran etot_down when v(etot)=$&half fall=1
  let falls = 0
  let high = v(etot) gt half
  let points = length(high)
  let change = high[1,points-1] - high[0,points-2]
  let falls = floor(mean((abs(change) - change)/2)*(points-1) + 0.5)
  let swing = vecmax(v(xafe.xtot.int)) - v(xafe.xtot.int)[0]

  if falls = 1
    let width = 1e9*(etot_down - etot_up)
    let dead = 1e9*(etot_down - trig_up)
    echo etot_width_{$event}pe_ns = $&width
    echo dead_{$event}pe_ns = $&dead
    if dead > dead_worst
      let dead_worst = dead
    end
  else
    let width = 0
    echo "etot_{$event}pe: $&falls ETOT falls, width withheld"
  end
  echo int_swing_{$event}pe_v = $&swing

  * pedestal alone, from the twin converter on the 500 pe run: a HIT of a few pulses ends
  * before the converter's comparator has seen the pedestal, and then neither gives a pulse
  if size = 1
    let w1 = width
  end
  if size = 10
    let w10 = width
  end
  if size = 500
    let highp = v(etotp) gt half
    let changep = highp[1,points-1] - highp[0,points-2]
    let fallsp = floor(mean((abs(changep) - changep)/2)*(points-1) + 0.5)
    if fallsp = 1
      meas tran ped_up when v(etotp)=$&half rise=1
      meas tran ped_down when v(etotp)=$&half fall=1
      let wped = 1e9*(ped_down - ped_up)
      echo "pedestal_ns = $&wped"
    else
      echo "pedestal: $&fallsp ETOT falls of the second converter, width withheld"
    end
  end

  * monotonic from 500 pe on
  if size > 50
    let measured = measured + (falls eq 1)
    if width > previous
      let previous = width
    else
      let previous = 1e9
    end
    if falls ne 1
      let previous = 1e9
    end
  end
  if size = 500
    let w500 = width
  end
  if size = 1000
    let w1000 = width
  end
  if size = 2000
    let w2000 = width
  end
  if size = 3000
    let w3000 = width
  end
  if size = 4000
    let w4000 = width
  end
  if size = 5000
    let w5000 = width
    let swing_5000 = swing
  end
end
end

* ---- figures of the rows ----------------------------------------------------------------
* An event without exactly one ETOT pulse breaks the rise.
* Linearity is the largest departure from the line through the 500 and 5000 pe widths,
* in percent of the 5000 pe width.
if measured = 6
  let slope = (w5000 - w500)/4500
  let worst = abs(w1000 - w500 - 500*slope)
  let departure = abs(w2000 - w500 - 1500*slope)
  if departure > worst
    let worst = departure
  end
  let departure = abs(w3000 - w500 - 2500*slope)
  if departure > worst
    let worst = departure
  end
  let departure = abs(w4000 - w500 - 3500*slope)
  if departure > worst
    let worst = departure
  end
  let linearity = 100*worst/w5000
  echo "linearity_pct = $&linearity"
  echo "gain_ns_per_pe = $&slope"
  echo "width_5000_ns = $&w5000"
  echo "dead_worst_ns = $&dead_worst"
end
if measured > -1
  let rising = previous lt 1e8
  echo "monotonic = $&rising"
  echo "swing_5000_v = $&swing_5000"
end
* A pulse that gives no ETOT counts as width 0 here.
if wped > 0
  let over = w1 - wped
  echo "pedestal_1pe_over_ns = $&over"
  let over = w10 - wped
  echo "pedestal_10pe_over_ns = $&over"
end
.endc
.end
