======================================
jackdaw-edge design review
======================================

The plan of the channel was reviewed before any design work by reviewers who had no part in it,
working cases through it by hand. Their findings R1 to R11 are kept in the table below with the
fix now in the design and the run that covers each. Two further cases, C1 and C2, came from a
second reading of the plan and the specification and were checked by simulation. Figures are from
the schematic and name the bench and corner that made them.

1 Findings
==========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One pe at PA is about 70 mV, not 100 mV, so a 5 mV LSB put the 0.5 pe code at 0.65 pe at
       tt and above 0.8 pe at ss_hot.
     - high
     - The LSB is sized from the simulated 1 pe peak at tt (67.3 mV, so 3.37 mV), and every
       bench that states a threshold in pe takes the pe from a transient at its own corner. The
       applied threshold reads 0.47 to 0.53 pe at the four corners (channel).
     - channel at every corner (fires_0p8pe, threshold_pe printed), trim at offsets 10 and 20
   * - R2
     - The PMOS gain-stage and comparator tails had 0.07 to 0.16 V at ss_cold.
     - high
     - Superseded by C1: PMOS followers lift PA and REF into an NMOS pair, and the comparator's
       first stage is an NMOS pair with PMOS diode loads.
     - op, project row headroom (every current source 100 mV above V_dsat, every corner)
   * - R3
     - CAL_DONE rose with the final code, so TRIG pulsed while REF crossed back.
     - high
     - CAL_DONE rises 16 cycles after the final code.
     - channel (edges counted from CAL_DONE, 0.25 pe group first), tb_search and the logic bench
       (arming delay asserted)
   * - R4
     - Sinks alone could not raise REF above REP, and their draw moved REP.
     - high
     - A 16-unit source feeds REF, and every unit not on REF sinks from REP, so the replica
       carries 47 units at every code.
     - blk_dac (REP current at codes 0 and 63), channel and trim (baseline code printed)
   * - R5
     - Zin at 100 MHz reached 290 to 320 ohm at ss_hot.
     - medium
     - Cascoded load, so Zin follows 1/gm (sensitivity -1.01 to gm, -0.18 to Ro and +0.39 to
       Rf at tt).
     - zin at every corner, input_impedance row
   * - R6
     - IREF rose towards 100 V in power-down.
     - medium
     - The IREF diode keeps conducting and only the mirror outputs are cut.
     - startup (iref_off_v, 0.63 to 0.68 V at the four corners)
   * - R7
     - A MOS capacitor could not supply the replica's load.
     - medium
     - C_rep is a 4 pF MIM capacitor, C_ref a 2 pF MIM capacitor.
     - stability_replica row at every corner
   * - R8
     - HIT could reach the logic as unknown.
     - medium
     - HIT leaves a full-swing inverter, and its bridge has one threshold at vdd/2.
     - channel with seeded noise during the search, reset test in Icarus
   * - R9
     - The LSB in pe moves with the corners.
     - medium
     - Cascoded load and the LSB from the simulated pe. The comparator fires at 0.1 pe of
       overdrive at every corner (blk_cmp).
     - channel rows at every corner, threshold_pe printed
   * - R10
     - The noise budget's arithmetic was off.
     - low
     - Jitter is taken from .noise at c1p-c1n over the transient slope at the 0.5 pe crossing.
     - jitter row at every corner
   * - R11
     - The offset before trim is about 7 mV, and the sinks see REF near 0.3 V at code 63.
     - low
     - The unit sinks are W=2 L=8 and keep 210 mV or more above V_dsat at code 63 (op). The
       offset before trim is -0.34 to +0.31 pe (3 sigma, trim, 200 samples at ss_cold).
     - trim (offset_before_trim), op (REF and unit margins at codes 0 and 63)
   * - C1
     - A PMOS gain-stage pair sized for headroom loads PA with about 0.4 pF, which pushes Zin
       above 300 ohm and the chain rise above 2 ns, while one sized for offset has its sources
       above the supply.
     - high
     - PMOS source followers in their own n-wells drive an nfet_01v8_lvt pair, so PA sees 1.0 to
       1.5 fF (blk_gs, every corner).
     - zin and rise rows at every corner, op (gain-stage tail margin)
   * - C2
     - The programmed offset has two readings. In corner pe, offset 20 at ss_cold lands 0.05 to
       0.10 pe low, because the LSB in pe at ss_cold is not that of tt.
     - medium
     - The programmed offset is OFS times 0.05 of the 1 pe peak of the same corner and mismatch
       sample, and the trim bench takes that pe from a transient of the sample. One LSB is 0.047
       pe at ss_cold against 0.049 pe at tt (channel), so offset 20 lands up to 0.065 pe low.
       All 200 samples hold within 0.1 pe (error -0.026 to +0.040 pe at offset 10, -0.064 to
       +0.026 pe at offset 20).
     - trim (trim_yield, error_10_pe and error_20_pe)
