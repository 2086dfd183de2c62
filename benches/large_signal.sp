jackdaw-edge large_signal: 1 to 100 pe pulses and 1000 and 5000 pe events on bonded supplies
* ------------------------------------------------------------------------------------------
* large_signal.sp  IN peak, TRIG edges and recovery, with a quiet neighbour
* ------------------------------------------------------------------------------------------

.include spice/jd_afe.spice
.include benches/sipm.inc
.include benches/bond.inc
.include benches/code.inc
.include benches/search.inc

* ---- sensor -----------------------------------------------------------------------------
* Size, shape and start of the pulse or event and the centre of the trailing 1 pe pulse
Vamount amount 0  1
Vshape  shape  0  0
Vstart  start  0  10n
Vprobe  probe  0  1
Xsipm   in  amount shape start probe  jd_sipm_event

* ---- board supplies ---------------------------------------------------------------------
Vdd     vddb  0  {vdd}
Vddo    vddob 0  {vdd}
Vdig    vdig  0  {vdd}
Xiref   vdig  iref  jd_iref
Ven     enin  0  {vdd}
Xben    enin  0 0 vdig vdig en  sky130_fd_sc_hd__buf_2

* ---- bonds ------------------------------------------------------------------------------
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

* ---- neighbour --------------------------------------------------------------------------
* A second channel on the same VDD, VSS, VDDO, VSSO and VSSCL bonds, with its own VSSIN bond,
* an idle sensor and the same code and ARM. Any TRIG edge of it is a fault.
Xiref2  vdig  iref2  jd_iref
Xbvssi2 0     vssin2 jd_bond
Xsipm2  in2   jd_sipm  npe=0
Xafe2   vdd vss vddo vsso vssin2 vsscl in2 iref2 en d0 d1 d2 d3 d4 d5 arm hit2 trig2 etot2  jd_afe
Ctrig2  trig2 0  50f
Xtff2   trig2 vdig 0 0 vdig vdig tq2  sky130_fd_sc_hd__dfxtp_1
Xhitld2 hit2  0 0 vdig vdig hitb2   sky130_fd_sc_hd__inv_1

.control
setplot const
let code_run = baseline + 10
alterparam code = $&code_run
reset

* ---- settings and results ---------------------------------------------------------------
* Every vector that outlives an analysis is made in const first. A pulse starts at its
* centre and an event at its onset, both 10 ns into each run.
let start = 10n
let margin = 0
let pe_v = 0
let size = 0
let window = 0
let peak = 0
let edges = 0
let width = 0
let fall = 0
let rest = 0
let candidate = 0
let probe_time = 0
let tries = 0
let fired = 0
let recovery = 0
let peak_all = 0
let first_up = 0
let first_down = 0
let width_ns = 0
let recovery_ns = 0
let peak_v = 0
let probe_stop = 0
let peaks_found = 0
let edge_misses = 0
let neighbour_edges = 0
echo "event_pe recovery_ns in_peak_v trig_width_ns" > recovery.txt

foreach event 1 10 100 1000 5000
  let size = $event
  let window = 80n
  if size > 5
    let window = 120n
  end
  if size > 50
    let window = 250n
  end
  if size > 500
    let window = 500n
  end
  if size > 2000
    let window = 600n
  end
  alter vamount dc = $&size
  alter vshape dc = 0
  if size > 500
    alter vshape dc = 1
  end

  * ---- event alone --------------------------------------------------------------------
  alter vprobe dc = 1
  save v(in) v(vssin) v(xafe.xcore.pa) v(trig) v(trig2) v(vdig)
  tran 100p $&window 0 100p

  let high = v(trig) gt 0.5*v(vdig)
  let points = length(high)
  let change = high[1,points-1] - high[0,points-2]
  let rising = (change + abs(change))/2
  let falling = (abs(change) - change)/2
  let later = time[1,points-1]
  let edges = floor(mean(rising)*(points-1) + 0.5)
  let first_up = vecmin(later*rising + (1 - rising))
  let down_after = falling*(later gt first_up)
  let first_down = vecmin(later*down_after + (1 - down_after))
  let width = first_down - first_up
  let fall = vecmax(later*falling)

  let high2 = v(trig2) gt 0.5*v(vdig)
  let change2 = high2[1,points-1] - high2[0,points-2]
  let neighbour_edges = neighbour_edges + floor(mean((change2 + abs(change2))/2)*(points-1) + 0.5)

  let peak = vecmax(v(in) - v(vssin))
  if peak > peak_all
    let peak_all = peak
  end
  let peaks_found = peaks_found + 1
  if edges ne 1
    let edge_misses = edge_misses + 1
  end

  * 1 pe sets the margin of the recovery, a quarter of its dip at PA
  let rest = v(xafe.xcore.pa)[0]
  if size < 5
    let pe_v = rest - vecmin(v(xafe.xcore.pa))
    let margin = 0.25*pe_v
  end

  * ---- recovery: candidate, then a 1 pe pulse there must fire ------------------------
  * The candidate is the first time after the last TRIG fall with PA back within the margin.
  * Each try that gives no TRIG edge within 10 ns of the pulse moves it 10 % later.
  let settled = (abs(v(xafe.xcore.pa) - rest) lt margin)*(time gt fall)
  let candidate = vecmin(time*settled + (1 - settled))
  let fired = 0
  let tries = 0
  if edges > 0
    if fall > 0
      if candidate < window
        let probe_time = candidate
        while tries < 4
          alter vprobe dc = $&probe_time
          let probe_stop = probe_time + 30n
          save v(trig) v(trig2) v(vdig)
          tran 100p $&probe_stop 0 100p
          let high = v(trig) gt 0.5*v(vdig)
          let points = length(high)
          let change = high[1,points-1] - high[0,points-2]
          let rising = (change + abs(change))/2
          let later = time[1,points-1]
          let near = (later gt (probe_time - 1n))*(later lt (probe_time + 10n))
          let fired = floor(mean(rising*near)*(points-1) + 0.5)
          let high2 = v(trig2) gt 0.5*v(vdig)
          let change2 = high2[1,points-1] - high2[0,points-2]
          let neighbour_edges = neighbour_edges + floor(mean((change2 + abs(change2))/2)*(points-1) + 0.5)
          if fired > 0
            break
          end
          let probe_time = probe_time + 0.1*(probe_time - start)
          let tries = tries + 1
        end
      end
    end
  end

  * ---- figures of this event ----------------------------------------------------------
  let peak_v = peak
  echo in_peak_{$event}pe_v = $&peak_v
  echo edges_{$event}pe = $&edges
  if edges > 0
    if first_down < 1
      let width_ns = 1e9*width
      echo trig_width_{$event}pe_ns = $&width_ns
    end
  end
  if fired > 0
    let recovery_ns = 1e9*(probe_time - start)
    echo recovery_{$event}pe_ns = $&recovery_ns
    if first_down < 1
      echo $event $&recovery_ns $&peak_v $&width_ns >> recovery.txt
    end
  else
    echo "recovery_{$event}pe: no 1 pe pulse fired, figure withheld"
  end
end

* ---- figures of the rows ----------------------------------------------------------------
if peaks_found = 5
  echo "in_peak_v = $&peak_all"
end
echo "edge_misses = $&edge_misses"
echo "neighbour_edges = $&neighbour_edges"
.endc
.end
