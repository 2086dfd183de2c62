jackdaw-edge neighbours: two channels on shared supply, output and clamp bonds
* ------------------------------------------------------------------------------------------
* neighbours.sp  timestamp shift, edges and clamp onset of a neighbour
* ------------------------------------------------------------------------------------------

.include spice/jd_afe.spice
.include benches/sipm.inc
.include benches/bond.inc
.include benches/code.inc
.include benches/search.inc

* ---- sensors ----------------------------------------------------------------------------
* Channel 1 is the victim, channel 2 its neighbour. Size, shape and start of each pulse or
* event are DC sources that .control moves by alter; the trailing pulse is parked at 1 s.
Vamount  amount  0  0
Vshape   shape   0  0
Vstart   start   0  8n
Vamount2 amount2 0  0
Vshape2  shape2  0  0
Vstart2  start2  0  8n
Vpark    park    0  1
Xsipm    in   amount  shape  start  park  jd_sipm_event
Xsipm2   in2  amount2 shape2 start2 park  jd_sipm_event

* ---- board supplies ---------------------------------------------------------------------
Vdd     vddb  0  {vdd}
Vddo    vddob 0  {vdd}
Vdig    vdig  0  {vdd}
Xiref   vdig  iref   jd_iref
Xiref2  vdig  iref2  jd_iref
Ven     enin  0  {vdd}
Xben    enin  0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ---- bonds ------------------------------------------------------------------------------
* VDD, VSS, VDDO, VSSO and VSSCL are shared, as in a tiled array with one pad each. Every
* channel has its own VSSIN bond. Vclamp senses the current of both clamps, which flows
* out of the macro, so it reads negative.
Xbvdd   vddb  vdd     jd_bond
Xbvss   0     vss     jd_bond
Xbvddo  vddob vddo    jd_bond
Xbvsso  0     vsso    jd_bond
Xbvsscl 0     vsscl_b jd_bond
Vclamp  vsscl_b vsscl 0
Xbvssi  0     vssin   jd_bond
Xbvssi2 0     vssin2  jd_bond

* ---- channels ---------------------------------------------------------------------------
Xafe    vdd vss vddo vsso vssin  vsscl in  iref  en d0 d1 d2 d3 d4 d5 arm hit  trig  etot   jd_afe
Xafe2   vdd vss vddo vsso vssin2 vsscl in2 iref2 en d0 d1 d2 d3 d4 d5 arm hit2 trig2 etot2  jd_afe

* ---- output loads -----------------------------------------------------------------------
Ctrig   trig  0  50f
Xtff    trig  vdig 0 0 vdig vdig tq   sky130_fd_sc_hd__dfxtp_1
Xhitld  hit   0 0 vdig vdig hitb      sky130_fd_sc_hd__inv_1
Ctrig2  trig2 0  50f
Xtff2   trig2 vdig 0 0 vdig vdig tq2  sky130_fd_sc_hd__dfxtp_1
Xhitld2 hit2  0 0 vdig vdig hitb2     sky130_fd_sc_hd__inv_1

.control
setplot const
let code_run = baseline + 10
alterparam code = $&code_run
reset

* ---- settings and results ---------------------------------------------------------------
* Every vector that outlives an analysis is made in const first.
let centre = 8n
let half = 0.9
let stamp = -1
let reference = -1
let shift = 0
let shift_worst = 0
let edges = 0
let edges2 = 0
let runs_stamp = 0
let agg_rise = -1
let agg_fall = -1
let agg_centre = 0
let victim = 0
let stop = 0
let onset = -1
let misses_0p8pe = 0
let edges_0p25pe = 0
let clamp_misses_0p8pe = 0
let clamp_edges_0p25pe = 0
let idle_edges = 0

* ---- victim alone -----------------------------------------------------------------------
* The timestamp is TRIG's rise through half the logic supply. A 10 ps step moved every
* shift by under 0.04 ps against a 5 ps step at ff_cold, far inside the 5 ps of the row.
alter vamount dc = 1
alter vstart dc = $&centre
alter vamount2 dc = 0
save v(trig) v(trig2) v(vdig)
tran 10p 16n
let half = 0.5*v(vdig)[0]
let stamp = -1
meas tran stamp when v(trig)=$&half rise=1
let reference = stamp
echo "stamp_alone_ns = $&reference"

* ---- neighbour's 3 pe from 3 ns before to 0.5 ns after ---------------------------------
foreach offset -3 -2.5 -2 -1.5 -1 -0.75 -0.5 -0.25 0 0.25 0.5
  let agg_centre = centre + $offset*1n
  alter vamount2 dc = 3
  alter vstart2 dc = $&agg_centre
  save v(trig) v(trig2) v(vdig)
  tran 10p 16n
  let stamp = -1
  meas tran stamp when v(trig)=$&half rise=1
  let shift = abs(stamp - reference)
  if stamp < 0
    let shift = 1n
  end
  if reference < 0
    let shift = 1n
  end
  if shift > shift_worst
    let shift_worst = shift
  end
  let shift_ps = 1e12*(stamp - reference)
  echo "shift at $offset ns: $&shift_ps ps"
  let runs_stamp = runs_stamp + 1
end

* ---- neighbour's 3 pe alone: where its edges fall --------------------------------------
alter vamount dc = 0
alter vamount2 dc = 3
alter vstart2 dc = $&centre
save v(trig) v(trig2) v(vdig)
tran 100p 45n 0 100p
let agg_rise = -1
let agg_fall = -1
meas tran agg_rise when v(trig2)=$&half rise=1
meas tran agg_fall when v(trig2)=$&half fall=1
let high = v(trig) gt half
let points = length(high)
let change = high[1,points-1] - high[0,points-2]
let idle_edges = idle_edges + floor(mean((change + abs(change))/2)*(points-1) + 0.5)
let agg_rise = agg_rise - centre
let agg_fall = agg_fall - centre

* ---- victim pulses with the neighbour's TRIG edges landing on them ---------------------
* Edges are only counted here, so a 100 ps ceiling serves, as in the package bench; the
* bonds' ringing sets its own steps.
* Each of the neighbour's two edges lands 0.5, 1.5 or 2.5 ns after the centre of the
* victim's pulse, the span in which that pulse crosses the threshold and peaks. The victim
* sits just late enough for the neighbour's pulse to be centred at least 4.5 ns into the run.
foreach size 0.8 0.25
  alter vamount dc = $size
  foreach which 1 2
    let victim = agg_rise + 4n
    if $which = 2
      let victim = agg_fall + 4n
    end
    alter vstart dc = $&victim
    foreach lead 0.5 1.5 2.5
      let agg_centre = victim + $lead*1n - agg_rise
      if $which = 2
        let agg_centre = victim + $lead*1n - agg_fall
      end
      alter vstart2 dc = $&agg_centre
      let stop = victim + 10n
      save v(trig) v(trig2) v(vdig)
      tran 100p $&stop 0 100p
      let high = v(trig) gt half
      let points = length(high)
      let change = high[1,points-1] - high[0,points-2]
      let near = time[1,points-1] gt (victim - 3n)
      let edges = floor(mean(near*(change + abs(change))/2)*(points-1) + 0.5)
      if $size > 0.5
        if edges ne 1
          let misses_0p8pe = misses_0p8pe + 1
        end
      else
        let edges_0p25pe = edges_0p25pe + edges
      end
      echo "neighbour's edge $which $lead ns after the centre of $size pe: $&edges edges"
    end
  end
end

* ---- neighbour's 5000 pe event alone ----------------------------------------------------
* The clamp's onset is where the current through VSSCL first passes 2 mA.
alter vamount dc = 0
alter vamount2 dc = 5000
alter vshape2 dc = 1
alter vstart2 dc = 10n
save v(trig) v(trig2) v(vdig) i(vclamp)
tran 100p 360n 0 100p
let high = v(trig) gt half
let points = length(high)
let change = high[1,points-1] - high[0,points-2]
let idle_edges = idle_edges + floor(mean((change + abs(change))/2)*(points-1) + 0.5)
let clamp_current = -i(vclamp)
let onset = -1
meas tran onset when clamp_current=2m rise=1
echo "clamp_onset_ns = $&onset"

* ---- victim pulses at the clamp's onset -------------------------------------------------
* The onset lands from 0.5 ns before to 2.5 ns after the centre of the victim's pulse.
if onset > 0
  foreach size 0.8 0.25
    alter vamount dc = $size
    foreach lead -0.5 0.5 1.5 2.5
      let victim = onset - $lead*1n
      alter vstart dc = $&victim
      let stop = victim + 10n
      save v(trig) v(vdig)
      tran 100p $&stop 0 100p
      let high = v(trig) gt half
      let points = length(high)
      let change = high[1,points-1] - high[0,points-2]
      let near = time[1,points-1] gt (victim - 3n)
      let edges = floor(mean(near*(change + abs(change))/2)*(points-1) + 0.5)
      if $size > 0.5
        if edges ne 1
          let clamp_misses_0p8pe = clamp_misses_0p8pe + 1
        end
      else
        let clamp_edges_0p25pe = clamp_edges_0p25pe + edges
      end
      echo "clamp onset $lead ns after the centre of $size pe: $&edges edges"
    end
  end
end

* ---- figures ----------------------------------------------------------------------------
* A figure whose runs did not all complete is withheld, so its row fails as missing.
if runs_stamp = 11
  let timestamp_shift_ps = 1e12*shift_worst
  echo "timestamp_shift_ps = $&timestamp_shift_ps"
end
if agg_rise > 0
  if agg_fall > 0
    echo "misses_0p8pe = $&misses_0p8pe"
    echo "edges_0p25pe = $&edges_0p25pe"
  end
end
if onset > 0
  echo "clamp_misses_0p8pe = $&clamp_misses_0p8pe"
  echo "clamp_edges_0p25pe = $&clamp_edges_0p25pe"
end
echo "idle_edges = $&idle_edges"
.endc
.end
