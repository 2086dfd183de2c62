jackdaw-edge op: margins above V_dsat, input devices and pairs, DAC REF range
* ------------------------------------------------------------------------------------------
* op.sp  headroom of every source, cascode and pair, REF at codes 0 and 63
* ------------------------------------------------------------------------------------------

* Device reads need the schematic, so the macro is built from block schematics. The bench
* judges headroom, a project row that no extraction moves at DC.
.include benches/schematic.inc
.include benches/code.inc

Ven     enin 0  {vdd}
Xsipm   in   jd_sipm  npe=0

.include benches/search.inc

.control
set nfet  = msky130_fd_pr__nfet_01v8
set pfet  = msky130_fd_pr__pfet_01v8
set pfetl = msky130_fd_pr__pfet_01v8_lvt

* ---- sources, cascodes, input devices and pairs at the operating code --------------------
* Pairs of row name and kit device. The comparator's XMnb is left out because at a quiet
* operating code its drain (out) sits near vss, so it is in triode by design. The followers'
* drains sit on vss by design and are left out too, as are the energy converter's run-down,
* which holds int on its floor at rest, and its comparator's output load, whose drain sits
* at vdd while int is below vth.
set nfetl = msky130_fd_pr__nfet_01v8_lvt
set core = ( pa_input            xafe.xcore.xpa.xamp.xmin.$nfetl
+            rep_input           xafe.xcore.xparep.xamp.xmin.$nfetl
+            pa_load             xafe.xcore.xpa.xamp.xmld.$pfet
+            pa_cascode          xafe.xcore.xpa.xamp.xmcas.$pfet
+            rep_load            xafe.xcore.xparep.xamp.xmld.$pfet
+            rep_return          xafe.xcore.xparep.xamp.xmdac.$pfet
+            rep_cascode         xafe.xcore.xparep.xamp.xmcas.$pfet
+            gs_bias_n           xafe.xcore.xgs.xmb1.$pfet
+            gs_bias_p           xafe.xcore.xgs.xmb3.$nfet
+            gs_follower_p       xafe.xcore.xgs.xmsp.$pfet
+            gs_follower_n       xafe.xcore.xgs.xmsn.$pfet
+            gs_tail             xafe.xcore.xgs.xmt.$nfet
+            gs_pair_a           xafe.xcore.xgs.xm1.$nfetl
+            gs_pair_b           xafe.xcore.xgs.xm2.$nfetl
+            cmp_bias            xafe.xcore.xcmp.xmb1.$pfet
+            cmp_tail            xafe.xcore.xcmp.xmt.$nfet
+            cmp_pair_a          xafe.xcore.xcmp.xm1.$nfetl
+            cmp_pair_b          xafe.xcore.xcmp.xm2.$nfetl
+            cmp_second_a        xafe.xcore.xcmp.xmpa.$pfetl
+            cmp_second_b        xafe.xcore.xcmp.xmpb.$pfetl
+            bias_vbp            xafe.xbias.xmsp.$nfet
+            bias_vbpc           xafe.xbias.xmsc.$nfet
+            tot_standing        xafe.xtot.xmsb.$nfet
+            tot_cascode_bias    xafe.xtot.xmvs.$nfet
+            tot_threshold       xafe.xtot.xmth.$pfet
+            tot_tail            xafe.xtot.xmct.$pfet )

* ---- DAC devices at codes 0 and 63 -------------------------------------------------------
set dac  = ( dac_ref_sink        xafe.xdac.xmr0.$nfet
+            dac_ref_source      xafe.xdac.xms0.$pfet
+            dac_unit0           xafe.xdac.xu0_0.$nfet
+            dac_unit1           xafe.xdac.xu1_0.$nfet
+            dac_unit2           xafe.xdac.xu2_0.$nfet
+            dac_unit3           xafe.xdac.xu3_0.$nfet
+            dac_unit4           xafe.xdac.xu4_0.$nfet
+            dac_unit5           xafe.xdac.xu5_0.$nfet )

* ---- running minimum ---------------------------------------------------------------------
setplot const
let least  = 1e6
let index  = 1
let margin = 0
set worst  = none

* ---- core and bias at the 0.5 pe code ----------------------------------------------------
* reset reloads the deck, which drops the search's alter of vc0 to vc5, so the code
* sources follow the parameter again
let operating = baseline + 10
alterparam code = $&operating
reset
op
setplot const

* The kit's BSIM4 reports vds and vdsat in the device's own polarity and swaps them with a
* reversed source and drain, so both terms are taken as magnitudes.
let index = 1
while index < $#core
  set name = $core[$&index]
  let index = index + 1
  set path = $core[$&index]
  let index = index + 1
  let margin = 1000*(abs(@m.{$path}[vds]) - abs(@m.{$path}[vdsat]))
  echo "margin_{$name}_mv = $&margin"
  if margin < least
    let least = margin
    set worst = $name
  end
end

* ---- DAC at codes 0 and 63 ---------------------------------------------------------------
foreach code_run 0 63
  alterparam code = $code_run
  reset
  op
  let level = v(xafe.ref)
  echo "ref_code{$code_run}_v = $&level"
  setplot const
  let index = 1
  while index < $#dac
    set name = $dac[$&index]
    let index = index + 1
    set path = $dac[$&index]
    let index = index + 1
    let margin = 1000*(abs(@m.{$path}[vds]) - abs(@m.{$path}[vdsat]))
    echo "margin_{$name}_code{$code_run}_mv = $&margin"
    if margin < least
      let least = margin
      set worst = {$name}_code{$code_run}
    end
  end
end

echo "min_margin_mv = $&least"
echo "smallest margin at $worst"
.endc
.end
