jackdaw-edge blk_dac: threshold DAC transfer, linearity and settling
* ------------------------------------------------------------------------------------------
* dac.sp  threshold DAC transfer, linearity and settling
* ------------------------------------------------------------------------------------------
.include benches/sipm.inc
.include spice/wires/jd_dac_wires.spice

* ---- supplies and bias ------------------------------------------------------------------
Vdd     vdd   0     {vdd}
* EN is held high until the start-up transient, which raises it at 50 ns
Ven     en    0     dc {vdd} pwl(0 {vdd} 1u {vdd})
Xi      vdd   iref  jd_iref
Xb      vdd   0     iref  en  vbp  vbpc  vbn  jd_bias

* ---- replica stand-in -------------------------------------------------------------------
* One V_GS of the replica's input device tracks the corner: 0.65 V at 1.62 V, 0.45 V at
* 1.98 V. Tying it to the supply puts REF near 0.3 V at code 63 at ff_cold.
Vrep    rsrc  0     {0.55 - 0.556*(vdd - 1.8)}
Rrep    rsrc  rep   50

* ---- code inputs ------------------------------------------------------------------------
* Vc sets the static code from the control loop. Vt adds the 15 to 16 step at 100 ns and is
* zero in every operating point.
Vc0     c0    0     0
Vc1     c1    0     0
Vc2     c2    0     0
Vc3     c3    0     0
Vc4     c4    0     0
Vc5     c5    0     0
Vt0     a0    c0    pwl(0 0 100n 0 100.1n {-vdd})
Vt1     a1    c1    pwl(0 0 100n 0 100.1n {-vdd})
Vt2     a2    c2    pwl(0 0 100n 0 100.1n {-vdd})
Vt3     a3    c3    pwl(0 0 100n 0 100.1n {-vdd})
Vt4     a4    c4    pwl(0 0 100n 0 100.1n {vdd})
Vt5     a5    c5    0
Xbuf0   a0    0  0  vdd  vdd  d0  sky130_fd_sc_hd__buf_2
Xbuf1   a1    0  0  vdd  vdd  d1  sky130_fd_sc_hd__buf_2
Xbuf2   a2    0  0  vdd  vdd  d2  sky130_fd_sc_hd__buf_2
Xbuf3   a3    0  0  vdd  vdd  d3  sky130_fd_sc_hd__buf_2
Xbuf4   a4    0  0  vdd  vdd  d4  sky130_fd_sc_hd__buf_2
Xbuf5   a5    0  0  vdd  vdd  d5  sky130_fd_sc_hd__buf_2
Varm    arm   0     {vdd}

* ---- device under test ------------------------------------------------------------------
Xd      vdd   0     0     rep   ref  d0 d1 d2 d3 d4 d5  arm  vbn  vbp  jd_dac
Xw      0     rep   ref   d0 d1 d2 d3 d4 d5  jd_dac_wires
* gain-stage input gate
Cgs     ref   0     50f

.csparam vsup = {vdd}

.control
save v(ref) v(rep) v(rsrc)

* ---- static sweep over every code -------------------------------------------------------
let vdif   = vector(64)
let vref   = vector(64)
let irepv  = vector(64)
let iu     = 0
let ip     = 0
let msink0 = 0
let msink  = 0
let msrc0  = 0
let msrc   = 0
let mmir   = 0
let code   = 0
while code < 64
  let b0 = vsup * (code - 2*floor(code/2))
  let b1 = vsup * (floor(code/2) - 2*floor(code/4))
  let b2 = vsup * (floor(code/4) - 2*floor(code/8))
  let b3 = vsup * (floor(code/8) - 2*floor(code/16))
  let b4 = vsup * (floor(code/16) - 2*floor(code/32))
  let b5 = vsup * floor(code/32)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  op
  let const.vdif[const.code]  = v(ref) - v(rep)
  let const.vref[const.code]  = v(ref)
  let const.irepv[const.code] = (v(rsrc) - v(rep))/50

  if (code = 0) | (code = 63)
    * one unit of each group, above its V_dsat
    let g0 = @m.xd.xu0_0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xu0_0.msky130_fd_pr__nfet_01v8[vdsat]
    let g1 = @m.xd.xu1_0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xu1_0.msky130_fd_pr__nfet_01v8[vdsat]
    let g2 = @m.xd.xu2_0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xu2_0.msky130_fd_pr__nfet_01v8[vdsat]
    let g3 = @m.xd.xu3_0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xu3_0.msky130_fd_pr__nfet_01v8[vdsat]
    let g4 = @m.xd.xu4_0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xu4_0.msky130_fd_pr__nfet_01v8[vdsat]
    let g5 = @m.xd.xu5_0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xu5_0.msky130_fd_pr__nfet_01v8[vdsat]
    let gmin = min(min(min(g0, g1), min(g2, g3)), min(g4, g5))
    let gsrc = abs(@m.xd.xms0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xms0.msky130_fd_pr__pfet_01v8[vdsat])
    if code = 0
      let const.msink0 = gmin
      let const.msrc0  = gsrc
      let const.iu     = @m.xd.xu0_0.msky130_fd_pr__nfet_01v8[id]
      let const.ip     = @m.xd.xms0.msky130_fd_pr__pfet_01v8[id]
      let const.mmir   = @m.xd.xmr0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmr0.msky130_fd_pr__nfet_01v8[vdsat]
    else
      let const.msink = gmin
      let const.msrc  = gsrc
    end
  end
  destroy
  let code = code + 1
end
setplot const

* ---- transfer and linearity -------------------------------------------------------------
* end-point LSB; DNL and INL against it
let lsb = (vdif[0] - vdif[63]) / 63
let dnl = 0
let inl = 0
let k = 1
while k < 64
  let d = abs((vdif[k-1] - vdif[k]) / lsb - 1)
  let n = abs((vdif[0] - vdif[k]) / lsb - k)
  if d > dnl
    let dnl = d
  end
  if n > inl
    let inl = n
  end
  let k = k + 1
end

* ---- code step 15 to 16 -----------------------------------------------------------------
alter vc0 dc = $&vsup
alter vc1 dc = $&vsup
alter vc2 dc = $&vsup
alter vc3 dc = $&vsup
alter vc4 dc = 0
alter vc5 dc = 0
tran 0.1n 400n 0 0.1n
let vfin = v(ref)[length(v(ref)) - 1]
let half = lsb/2
let err = abs(v(ref) - vfin)
let tset = -1
let k = length(err) - 1
while k > 0
  if err[k] > half
    let tset = time[k] - 100n
    break
  end
  let k = k - 1
end
let vini = v(ref)[0]
let vmin = minimum(v(ref))
let vmax = maximum(v(ref))
setplot const

* ---- start-up at code 31 ----------------------------------------------------------------
* Both paths into REF must be up: 31 sinks and the 16-unit source behind its own mirror.
alter vc0 dc = $&vsup
alter vc1 dc = $&vsup
alter vc2 dc = $&vsup
alter vc3 dc = $&vsup
alter vc4 dc = $&vsup
alter vt0 pwl = [ 0 0 ]
alter vt1 pwl = [ 0 0 ]
alter vt2 pwl = [ 0 0 ]
alter vt3 pwl = [ 0 0 ]
alter vt4 pwl = [ 0 0 ]
alter ven pwl = [ 0 0 50n 0 50.2n $&vsup ]
tran 1n 3u 0 5n
let target = const.vref[31]
let half = const.lsb/2
let err = abs(v(ref) - target)
let tup = -1
let k = length(err) - 1
while k > 0
  if err[k] > half
    let tup = time[k] - 50n
    break
  end
  let k = k - 1
end
let vend = v(ref)[length(v(ref)) - 1] - target
setplot const

* ---- figures ----------------------------------------------------------------------------
let ref_c0_v          = vref[0]
let ref_c63_v         = vref[63]
let ref_rep_c0_mv     = 1000 * vdif[0]
let ref_rep_c16_mv    = 1000 * vdif[16]
let ref_rep_c31_mv    = 1000 * vdif[31]
let ref_rep_c63_mv    = 1000 * vdif[63]
let lsb_mv            = 1000 * lsb
let dnl_max_lsb       = dnl
let inl_max_lsb       = inl
let unit_ua           = 1e6 * iu
let source_unit_ua    = 1e6 * ip
let code16_shift_lsb  = vdif[16] / lsb
let source_err_pct    = 100 * vdif[16] / (16 * lsb)
let irep_c0_ua        = 1e6 * irepv[0]
let irep_c63_ua       = 1e6 * irepv[63]
let irep_units        = irepv[0] / iu
let settle_ns         = 1e9 * tran1.tset
* excursion outside the span of the step, above code 15 or below code 16
let startup_us        = 1e6 * tran2.tup
let startup_end_mv    = 1000 * tran2.vend
let glitch_mv         = 1000 * max(tran1.vmax - tran1.vini, tran1.vfin - tran1.vmin)
let sink_margin_c0_mv = 1000 * msink0
let sink_margin_c63_mv = 1000 * msink
let source_margin_c0_mv = 1000 * msrc0
let source_margin_c63_mv = 1000 * msrc
let mirror_margin_mv  = 1000 * mmir
print ref_c0_v ref_c63_v ref_rep_c0_mv ref_rep_c16_mv ref_rep_c31_mv ref_rep_c63_mv
print lsb_mv dnl_max_lsb inl_max_lsb unit_ua source_unit_ua code16_shift_lsb source_err_pct
print irep_c0_ua irep_c63_ua irep_units settle_ns glitch_mv startup_us startup_end_mv
print sink_margin_c0_mv sink_margin_c63_mv source_margin_c0_mv source_margin_c63_mv mirror_margin_mv
.endc
.end
