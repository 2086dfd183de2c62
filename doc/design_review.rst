======================================
jackdaw-edge design review
======================================

The plan of the channel was reviewed before any design work by reviewers who had no part in it,
working cases through it by hand. Their findings R1 to R11 are kept in the table below with the
fix now in the design and the run that covers each. Two further cases, C1 and C2, came from a
second reading of the plan and the specification and were checked by simulation. The first whole
channel and the revised plan were then reviewed again, which gave R12 to R23 in section 2.
Figures name the bench and corner that made them and whether they come from the schematic or the
extracted core.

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

2 Findings on the first whole channel and the revised plan
===========================================================

The findings are listed in the following table. Figures marked extracted come from the sign-off
run of commit 4ea7a3c in CI on a clean clone, whose benches simulated the drawn core's
extraction; the trim figures come from the run of commit 1455485, whose trip search is finer
than the trim row needs but coarser than before (design notes, 2.16). R13, R14, R15, R18 and R22
are covered by the sign-off run of commit 41ef91e in CI on a clean clone, with the IN clamp in the
drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A step of the macro's ground against the sensor's return reached the input device's V_GS
       while C_d held IN. With the input devices on vss again in a scratch copy of the
       ground-step bench, steps of 2 to 10 mV moved PA - REF by up to 132.7 mV and gave 4 false
       TRIG edges (ground_step, tt, schematic).
     - high
     - The input devices, their isolated p-wells, C_rep and C_ref return to VSSIN, bonded beside
       the sensor's return. PA - REF now moves by 1.15 to 1.65 mV, with no false edge at any
       corner (ground_step, extracted).
     - ground_step rows ground_step_quiet, ground_step_0p25pe and ground_step_0p8pe, and package
       rows package_1pe, package_3pe, package_10pe and package_quiet, every corner
   * - R13
     - Nothing holds the channel at large pulses. Without a clamp IN reached 3.1 to 3.3 V at
       1000 pe and 14 to 15 V at 5000 pe, and a following 1 pe pulse fired only 81 to 94 ns after
       100 pe and 464 to 529 ns after 5000 pe (large_signal on the core without a clamp, tt to
       ss_hot, extracted, no pad diode in the bench).
     - high
     - An 8 um pfet senses IN - PA, zero at rest, and lifts a 120 um nfet from IN to VSS once the
       preamplifier runs out of swing. IN now peaks at 1.21 to 1.37 V, and a following 1 pe pulse
       fires 43 to 60 ns after 100 pe and 301 to 340 ns after 5000 pe. Every pulse and event of 1
       to 5000 pe gives exactly one TRIG edge, and the model saturates on a swing, a slow decay
       and a clamp level fitted from the preamplifier run (large_signal and model records, every
       corner, extracted).
     - large_signal rows large_signal_in_peak and large_signal_single_edge, every corner; recovery
       in the datasheet, section 3.4
   * - R14
     - The model agreement row compares the model with its own fit.
     - medium
     - The fit takes the pulse, gain, noise, swing and clamp from a preamplifier run, the trip and
       the delay against overdrive from a gain-stage and comparator run with REF driven, and the
       step and balance from a DC run over the codes. The whole channel's delay at 0.8, 1 and 3
       pe comes from a fourth run that gives the fit nothing, and the 1 pe delay agrees within
       0.9 to 15.7 ps (model, every corner, extracted core). The row model_lsb holds the fitted
       step within 0.04 to 0.06 pe, and the fault rth_width_slip, R_th drawn at 0.69 um, moves
       it to 0.105 to 0.118 pe at the four corners (faults of the sign-off run of commit
       123a704).
     - model rows model_agreement and model_lsb, every corner; fault rth_width_slip (fails
       model_lsb)
   * - R15
     - The logic bench runs around committed parameters.
     - medium
     - The logic bench repeats the block runs at its corner and runs the self-checking bench
       around that fit, so the search is checked at every corner against the circuit of the same
       run. The committed parameters remain for quick runs and say which command made them.
     - logic rows logic_bench (tt) and logic_bench_corners (every corner)
   * - R16
     - Offsets 0 and 31 were not held. With them added, offset 31 landed 0.076 to 0.121 pe low
       in a 2-sample run (trim, ss_cold, schematic).
     - medium
     - The LSB is sized from the noise-free 1 pe peak of the trim bench (R_th 37.2 um, 3.53 mV),
       so one LSB is 0.048 to 0.052 pe at ss_cold over 200 samples. Offsets 0, 10, 20 and 31 all
       hold in 200 of 200 samples, offset 31 within -0.048 to +0.078 pe (trim, ss_cold,
       schematic).
     - trim (trim_yield over offsets 0, 10, 20 and 31)
   * - R17
     - The comparator's output could float with EN low.
     - medium
     - An nfet pulls the comparator's output to vss while EN is low. HIT stays under 1.1 uV and
       the macro draws 0.53 to 1.42 uA with EN low (startup, every corner, extracted). The
       earlier comparator also rested low in this transient (HIT 0.2 to 0.5 uV, startup at tt
       and ss_hot, schematic), so the pull-down makes a defined state of what was left to
       leakage.
     - startup rows powerdown_hit and powerdown_current, every corner
   * - R18
     - The logic never resets if EN is high at power-up, and the datasheet does not say when OFS
       is taken.
     - medium
     - The datasheet's pin table and section 3.3 state that EN must stay low until VDD is valid,
       and that OFS is sampled once, 16 cycles before CAL_DONE rises. The logic gains no power-on
       reset of its own, so the sequence on EN is a requirement on the platform.
     - datasheet, sections 2 and 3.3; reset row logic_reset
   * - R19
     - Device reads and a circuit fault stopped reaching the circuit once the core was drawn.
     - low
     - The zin bench reads node values on the whole macro, the op and trim benches build the
       macro from block schematics, and the circuit fault on Rf was replaced by one in the bias
       block, which is not drawn.
     - zin, op and trim at every corner, fault bias_mirror_slip (fails input_impedance)
   * - R20
     - The channel's pulse train let half of one more pulse through.
     - low
     - The train ends half a period after its last pulse.
     - channel (fires_0p8pe, quiet_0p25pe)
   * - R21
     - REF rode a VSS step through C_ref for about 40 ns.
     - medium
     - C_ref returns to VSSIN. Pulses of 0.25 pe and 0.8 pe landing 2 and 5 ns after a 10 mV
       step give no edge and exactly one edge at every corner. The closest 0.25 pe pulse stays
       12.1 mV from firing at ff_cold, and the smallest 0.8 pe overdrive is 14.4 mV at ss_hot
       (ground_step with PA - REF probed, schematic).
     - ground_step rows ground_step_0p25pe and ground_step_0p8pe, every corner
   * - R22
     - A clamp into VSSIN would fire the neighbours.
     - high
     - The clamp returns into VSS. In a 5000 pe event VSSIN carries a spike of 1.4 to 1.5 mA for
       0.5 ns, the input device's gate charge, then about 0.35 mA through Rf, while VSS carries
       23 to 26 mA. A second channel on the same VDD and VSS bonds, with its own VSSIN bond and an
       idle sensor, gives no TRIG edge in any run (large_signal, every corner, extracted).
     - large_signal row large_signal_neighbour, every corner
   * - R23
     - The extracted rows would still run on the schematic.
     - medium
     - The zin, rise and jitter benches instantiate the macro, whose core is the drawn cell, and
       probe only the nets labelled in its top cell (pa, gp, gn, c1p, c1n).
     - input_impedance, rise_time and jitter on the extracted core at every corner


3 Findings on the drawn core and the plan for energy, neighbours and the macro
===============================================================================

The drawn core was reviewed again with single runs in a scratch copy, and the plan's sections on
energy, neighbours and the whole macro were reviewed by hand calculation. Figures marked CI come
from the sign-off run of commit f005e8c in CI on a clean clone, on the drawn core's extraction.
R31 has no covering run yet and stands in the pending list. The entries of R24 and R27 give
their figures from the CI run of commit f9c1aa6, and those of R28 and R32 from runs of the
energy and model benches at commit e7fc879 (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The trimmed threshold is judged in the schematic's pe, and the step was sized from the
       schematic's 1 pe peak, 3.7 % above the drawn core's.
     - high
     - R_th is sized on the extraction, to a DC step of 0.0506 pe at tt (0.0481 to 0.0545 pe
       over the corners), and a half unit in the DAC, on REF only while ARM is low, centres the
       search's edge (design notes, 1.18 and 1.19). The trim bench takes its trip points and each
       sample's pe from the drawn core's extraction: 198 of 200 samples within 0.1 pe, both
       misses at offset 31 (trim, ss_cold, CI of commit f9c1aa6). The smallest firing pulse at
       OFS 20 stays above 1.1 pe at ss_hot, out of reach (design notes, 1.21).
     - trim row trim_yield and its offsets, threshold rows step_typical, pulse_threshold_10 and
       pulse_threshold_20 (open, out of reach), model_lsb, fault half_step_swapped
   * - R25
     - A neighbour's own TRIG edge on shared VDD and VSS bonds moved a 1 pe timestamp by 22 to
       47 ps.
     - high
     - The HIT and TRIG buffers run from VDDO and VSSO, their NMOS devices in an isolated p-well
       on VSSO. Both supplies carry damped decoupling, PMOS capacitors on VDD and MIM
       capacitors on VDDO, because a decoupling well on VDDO over the substrate coupled 466 fF
       into VSS and left the move at 26 ps (design notes, 1.14). HIT and TRIG wire loads return
       to VSSO. With VDD, VSS, VDDO, VSSO and VSSCL shared, the largest move is 2.09 to
       4.55 ps over the corners, the worst at ff_cold (CI), and 4.84 ps at the crossing ff,
       1.98 V, -10 C, high passives (outside CI).
     - neighbours rows neighbours_timestamp, neighbours_trig_0p8pe, neighbours_trig_0p25pe,
       neighbours_clamp_0p8pe, neighbours_clamp_0p25pe and neighbours_idle, every corner
   * - R26
     - The pending list blamed the preamplifier for 6.1 uA with EN low at ff, 1.62 V, 85 C; the
       comparator's second-stage lvt pair drew 5.7 uA of it.
     - medium
     - A standard-Vt header cut by EN feeds the second stage. The macro draws 0.72 uA there
       (startup, fast corner's deck at 1.62 V and 85 C, CI), and the pending entry is gone.
       IREF's 10 uA still flows with EN low.
     - startup row powerdown_crossing (ff_cold) and powerdown_current, every corner
   * - R27
     - The stability rows run on wire loads below the drawn core's.
     - low
     - The block schematics' wire loads are written from the extraction by
       `scripts/core_wires.py`, and `make test` fails when they drift from it (design notes,
       2.32). The margins are 80.1 to 81.5 degrees for the preamplifier and 74.4 to 76.3 degrees
       for the replica (stability, CI of commit f9c1aa6).
     - stability rows stability_preamp and stability_replica, every corner; make test
       (wires-check)
   * - R28
     - A run-down current that flows during the integration swallows events below about
       800 pe.
     - high
     - The run-down is held off while HIT is high and for about 10 ns after, by a latch in
       jd_tot, and ETOT covers only the run-down. A pedestal lifts int at each trigger, so a
       500 pe event gives 22 to 37 ns above the pedestal. The widths rise monotonically at every
       corner and depart from their line by 0.30 to 1.03 % of the 5000 pe width (energy,
       extracted core). The planted fault rundown_not_held, the switch's gate tied to vdd, gives
       no ETOT at 500 and 1000 pe and fails energy_monotonic.
     - energy rows energy_monotonic and energy_linearity, every corner; fault rundown_not_held
   * - R29
     - An output supply split by pins alone merges with VSS in the extraction and in LVS.
     - high
     - The output NMOS sit in a deep n-well with its p-well on VSSO, and every decoupling cell
       ties its guard ring to VSS, never to VSSO (design notes, 1.16). LVS of the core keeps
       VDDO, VSSO and VSSCL as nets of their own, and the planted fault that drops the input
       devices' deep n-well fails LVS with VSS joined to VSSO and VSSIN.
     - jd_core configuration, lvs and fault deep_nwell_dropped
   * - R30
     - Decoupling cannot be damped by sizing, and the clamp's current still shared VSS.
     - high
     - Each decoupling branch has its own series resistor near sqrt(L/C): 14.5 pF behind
       12.6 ohm on VDD and 8.2 pF behind 16.8 ohm on VDDO. The peak impedance through the
       bonds from 1 MHz to 4 GHz is 17.1 to 17.5 ohm on VDD and 20.6 to 24.5 ohm on VDDO,
       against 50.3 ohm for the bonds alone (CI). The clamp returns through VSSCL. The macro's
       own VSS bounce is 2.9 to 11.3 mV against 44 to 114 mV before (package, CI). The planted
       fault that shorts the analog decoupling's resistors lifts the ratio to 3.03 at tt
       (supply, scratch copy) and fails the row.
     - supply row supply_impedance, package row package_vss_bounce, neighbours rows, fault
       decap_resistor_shorted
   * - R31
     - Density rules cannot run on a macro about 0.2 mm across.
     - medium
     - Not covered yet; the macro is not drawn.
     - pending (review_r31)
   * - R32
     - An energy model fitted from jd_tot alone ignores the charge split.
     - medium
     - The model takes the copy's charge against pe from a large-signal run of the drawn core
       with the sensor and its copy loaded as in jd_tot (benches/model_share.sp), and the
       conversion from jd_tot alone (benches/model_tot.sp). Its 2000 pe width is compared with
       the whole channel's in the model bench; the schematic runs while designing agreed within
       0.2 to 0.5 %, and the CI run gives the extracted figure (results table, model_energy).
     - model row model_energy, every corner

4 Review of the threshold change
================================

The change to the threshold (the step sized on the extraction, the half step on ARM, the trim
bench on the extraction and the threshold rows) was read by one reviewer who had no part in it,
given only the specification, the plan and a description of the change with its design-time
figures, and worked through by hand. Its findings T1 to T7 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss_hot and OFS 20 the smallest firing pulse is 19.5 to 20.5 steps of 0.0545 pe plus
       the comparator's loss, above 1.1 pe even with no loss, while the trim row at ss_cold
       keeps R_th from shortening the step.
     - high
     - None in the circuit. The unit current would have to track the input device's gm, which
       needs a reference voltage that the macro lacks (design notes, 1.21). The row stays open
       with three recorded attempts, best 1.124 pe (threshold, CI of commit f9c1aa6).
     - pending (jackdaw:spec:pulse_threshold_20), threshold bench every corner
   * - T2
     - A model without the half step places its threshold half a step off the transistors.
     - medium
     - The model raises its threshold by half_step while ARM is low, fitted from a DAC run with
       ARM low (0.474 to 0.482 code), and its baseline code equals the whole channel's at every
       corner (model, CI of commit f9c1aa6). The step gap the reviewer estimated came from the
       plan's older LSB. The model's step, 0.0507 pe at tt, agrees with the threshold bench's
       0.0506 pe.
     - model_agreement, model_lsb, logic_bench_corners
   * - T3
     - The trim bench judges each sample against its own 1 pe peak on the extraction, where the
       specification's row names DC benches on the schematic, and it costs more CPU time.
     - medium
     - Kept. Each sample's own pe was the bench's reading before, and the extraction makes the
       step that of the drawn core (R24). The DC trip search is still DC. The trim bench takes
       5.2 minutes of the CI run on 8 cores (CI of commit f9c1aa6).
     - trim row trim_yield
   * - T4
     - At OFS 0 the armed threshold lies within half a step of the baseline, and at OFS 1 within
       about 2.7 times the noise.
     - low
     - The datasheet (section 3.2) states that OFS 0 is a trim point and that OFS 1 fires on
       noise.
     - datasheet
   * - T5
     - ARM moves the half step as CAL_DONE rises, so REF settles on it for about 50 ns after the
       channel is armed.
     - low
     - Not changed: the search logic has no output apart from ARM to move it earlier. The
       datasheet (section 3.2) states the settling.
     - datasheet
   * - T6
     - A half unit of W 2 and L 16 does not fit the DAC's array of units.
     - low
     - The half unit is two units in series.
     - jd_dac schematic, model half_step
   * - T7
     - The plan's text and some records still give the earlier figures, and every bench that
       includes the DAC must drive ARM.
     - low
     - Every deck that instantiates jd_dac drives ARM, and the jitter bench's .noise runs armed
       at the baseline code. The datasheet and these notes give the new figures; the plan is not
       this project's file.
     - channel, jitter and model benches

5 Review of the energy path
===========================

The energy path as built (the copy device, jd_tot and the energy figures of the first design)
was read by one reviewer who had no part in it, given only the specification, the plan, the
converter's netlist and a description with its design-time figures, and worked through by hand.
Its findings E1 to E9 are listed in the following table. Figures come from runs of the energy
and neighbours benches on the extracted core while designing, at the circuit of commit e7fc879.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - vth was estimated at 22 mV from the kit's sheet resistance, within 2 to 3 sigma of the
       comparator's offset above int's floor.
     - high
     - The simulated vth is 50 to 51 mV at every corner. The pair is now W 8 L 2 and its mirror
       W 4 L 2, which halves the offset's sigma. The 50 mismatch samples of energy_gain run the
       converter from rest.
     - energy_gain (50 samples, tt)
   * - E2
     - Any HIT during the run-down, such as a photoelectron of the event's own tail, cut ETOT
       into pieces.
     - high
     - A run-down latch in jd_tot is set once HIT has been low for about 10 ns and cleared
       when int passes vth, and a HIT during the run-down leaves it set. No bench injects a
       discrete photoelectron tail, so this stands on the netlist's logic.
     - pending (review_e2)
   * - E3
     - The pedestal's fall left int about 75 mV below its floor, and an event soon after read
       short.
     - medium
     - A reset switch holds int at vss whenever the converter is idle.
     - energy rows
   * - E4
     - int is undefined with EN low, and a long HIT during the search could leave charge on
       int at ARM's rise.
     - medium
     - The reset switch also holds int at vss while ARM is low.
     - pending (review_e4)
   * - E5
     - The converter's fast charge on VDD and VSS at each HIT moves a neighbour's timestamp.
     - medium
     - Confirmed: with the first converter the neighbours row read 6.7 to 8.4 ps against 5 ps.
       HIT now drives two minimum inverters only, the pedestal's plate is driven at 3 uA up
       and 1.5 uA down, and the HIT delay recharges from a 5 uA source. The row reads 3.66 ps
       at tt and 4.31 ps at ff_cold (design notes, 1.27).
     - neighbours_timestamp, every corner
   * - E6
     - A model run of the preamplifier with COPY at a fixed voltage misreads the copy's share.
     - medium
     - The share run loads COPY with a replica of jd_tot's input (the lvt diode and its 2 uA).
     - model_energy
   * - E7
     - The gain is 0.094 to 0.113 ns/pe against the plan's 0.15.
     - low
     - Kept, so that int stays below 0.7 V at 5000 pe at every corner. The datasheet states the
       gain.
     - datasheet
   * - E8
     - Linearity is judged at the corners only, while the copy's mismatch changes its share.
     - low
     - Not run over mismatch; only the gain's spread is (9.6 % sigma at tt on the first
       design). Listed here as not covered.
     - pending (review_e8)
   * - E9
     - The pedestal follows VDD, and the HIT delay followed VDD through a weak pull-up.
     - low
     - The HIT delay now recharges from a bias current. The pedestal still follows VDD (about
       0.13 V at 1.8 V), and only the gain is calibrated per channel; the datasheet states it.
     - datasheet
