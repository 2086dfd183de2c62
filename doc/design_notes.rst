======================================
jackdaw-edge design notes
======================================

Each note below records one design failure met while the channel was built, with its cause and
the fix now in the sources. Figures are from the schematic and name the bench and corner that
made them.

1 Circuits
==========

1.1 Gain-stage pair without headroom or speed
---------------------------------------------

A PMOS gain-stage pair on PA and REF cannot have both its headroom and its speed. At ss_cold a
pair at gm/Id of 18 needs about 570 um of width for 0.2 mA a side, whose gate loads PA with about
0.4 pF, while a pair small enough for the offset budget needs a V_SG that puts its sources above
the supply. Sizing with the kit models at ss_cold and ff_cold confirmed this.

Fix: each input drives a pfet_01v8_lvt source follower in its own n-well, which lifts PA and REF
by 0.5 to 0.7 V, and an nfet_01v8_lvt pair with poly loads to vdd follows. With the sizes of note
1.5, PA sees 1.0 to 1.5 fF and the gain is 3.4 to 4.5 (blk_gs, every corner).

1.2 Bias-line noise through a large mirror ratio
------------------------------------------------

The preamplifier load mirrors the vbp diode by about 35 to 1. In a .noise run at tt with an
earlier sizing, the bias diode and its sink gave 0.72 mV and 0.43 mV at PA against 0.54 mV from
the input device.

Fix: the load gate of the preamplifier and of the replica is fed through a local poly resistor and
MIM capacitor.

1.3 Bias too slow for the search's settle time
----------------------------------------------

With a 100 kohm filter and 10 uA bias branches, PA stood 20 mV from its final level 1.32 us after
EN (startup, tt), when the search takes its first samples. The vbp branch could not slew the
filter capacitors, and the filter itself had a time constant of about 0.3 us. After a first fix
the cascode line vbpc still stood 0.98 mV off at ss_cold.

Fix: the vbp and vbpc branches in jd_bias run at 40 uA, four times the reference, and the filter
resistors are a quarter as long (corner near 3 MHz). The startup bench holds each node to what it
sets: vbp and vbn within 0.5 mV (about 1 % of their currents), the cascode gate vbpc within 2 mV,
and the comparator input PA - REF within 0.1 LSB.

Once the core was extracted, vbp still moved by 0.52 mV after the search started at ss_cold
(startup, extracted). The lag was in the transmission gate from IREF to vbn. At ss_cold body
effect held its standard nfet at threshold (V_T 0.93 V against V_GS 0.94 V, about 14 kohm),
and with about 11 pF of DAC and mirror gates on vbn this left a tail of 0.22 us. The gate's nfet
is now an nfet_01v8_lvt of 4 um (770 ohm at ss_cold), and vbp moves by 0.007 mV there (startup,
ss_cold, extracted).

1.4 DAC unit current and REF source drift
-----------------------------------------

A W=1 L=4 unit sink on vbn gave 0.30 uA at tt instead of 0.4 uA, because of the narrow-width
effect against the 5 um fingers of the bias diode, and its spread was 3.4 %. A 16-unit REF source
on vbp drifted by about 5 % against the vbn units over corners, close to one code of baseline
shift.

Fix: the unit is W=2 L=8 (0.404 uA at tt, 1.4 % spread in 30 mismatch samples), and REF is fed
by a PMOS mirror of four sink units, so the source is 16 units at every corner (ratio error 1.7 %
or less, blk_dac).

1.5 Gain-stage tail at the fast, hot, low-supply crossing
---------------------------------------------------------

At ff, 1.62 V and 85 C, one of the crossings run outside CI, the gain-stage tail stood 2.7 mV
below its V_dsat (op on the crossings configuration), although the channel still fired. PA sits
near 0.49 V there, and both the follower's V_SG and the pair's V_GS are at their lowest.

Fix: the followers shrink from W=40 to W=14, which raises their V_SG, and the tail doubles in width
with its local diode, so its V_dsat drops at the same 0.3 mA. The tail now keeps 133 mV at that
crossing and the follower sources 165 mV at ss_cold. The cost is noise: the gain stage gives
0.51 mV at PA instead of 0.44 mV, and its bandwidth falls from 1.18 to 1.01 GHz (blk_gs, tt).

1.6 LSB sized from the plan's 1 pe
----------------------------------

The DAC's first cut gave a 3.67 mV LSB, 0.054 pe against the simulated 1 pe peak at PA of
67.3 mV (trigger, tt). The threshold resistor was shortened so that the LSB is 3.37 mV, 0.050 pe
at tt, which the channel bench reads back (lsb_mv 3.375 at tt).

1.7 Input devices on the macro's ground
---------------------------------------

The sensor's 30 pF returns to board ground and holds IN there during a pulse, while the input
devices had their sources and wells on the macro's vss. A step of vss against board ground
reached V_GS directly, and REP, which has no sensor, did not follow. With the input devices
returned to vss again in a scratch copy of the ground-step bench, steps of 2 to 10 mV moved
PA - REF toward firing by up to 132.7 mV and gave 4 false TRIG edges (ground_step, tt,
schematic).

Fix: the input devices of the preamplifier and the replica, their isolated p-wells, C_rep and
C_ref return to a pin of their own, VSSIN, bonded beside the sensor's return. The largest move
of PA - REF is now 0.97 to 1.69 mV, with no false edge at any corner (ground_step, schematic).

1.8 LSB against the pe of the trim corner
-----------------------------------------

With offsets 0 and 31 added to the trim bench, offset 31 landed 0.076 to 0.121 pe low at ss_cold
in a 2-sample run (trim, schematic). The LSB had been sized from a pe of 67.3 mV taken in the
channel bench, with noise and a 0.8 pe pulse, while the trim bench takes the noise-free 1 pe peak
of about 70 mV at tt. One LSB was therefore 0.048 pe at tt and 0.046 pe at ss_cold, and the
error grew with the offset.

Fix: R_th is 37.2 um long instead of 35.2 um (LSB 3.53 mV at tt), so one LSB is 0.0505 pe at tt
and 0.049 pe at ss_cold. In 16 samples at ss_cold offset 31 then lands -0.041 to +0.049 pe from
its target (trim, schematic). The LSB in pe still rises with temperature, by about 8 % from tt
to ss_hot, because I_u follows IREF while the 1 pe peak follows the input device's gm.

1.9 Mirrors drawn in fingers of another width
---------------------------------------------

The first drawn core drew 1.83 mA at tt against 1.56 mA for its schematic (core, tt), with the
same total widths, because the local vbp mirrors of the gain stage and the comparator were drawn
as four 2 um fingers against the bias block's 8 um fingers, and the gain stage's tail as 5 um
fingers against its 4 um diode. The kit's models are binned by finger width, so a ratio drawn
in mixed widths is off by up to 30 % although LVS passes.

Fix: every mirror is drawn in fingers of its reference's width (the tail in 4 um, the follower
sources in 2 um, the local vbp mirrors as one 8 um finger), and the schematics carry the drawn
finger counts. Schematic and extraction now agree at DC to within 0.2 uA (core, tt).

1.10 Comparator delay after extraction
--------------------------------------

The first drawn comparator took its small internal nets (out, na, hb, tb, hit, trig) to a
routing channel at the block's edge, so each carried 20 to 28 fF of wiring, and the 1 pe trigger
delay at tt grew from 1.14 ns on the schematic to 2.15 ns extracted (trigger, tt). The rows were
regrouped so that those nets run beside their devices, which halved their wiring (11 to 19 fF)
and brought the delay to 1.92 ns. No row is lost by the delay, and the model is fitted on the
drawn core, so model_agreement holds. Getting each net under about 8 fF would need a cell-style
drawing of the second stage and buffers, with each PMOS over its NMOS and drains joined on li.

1.11 Bond bounce from the macro's own TRIG edges
------------------------------------------------

With 1 nH and 0.2 ohm on each supply pin, the macro's own TRIG edges bounce VSS by 44 to 114 mV
and VDD by 64 to 193 mV peak to peak, the most at ff_cold (package, schematic, probes in a
scratch copy). VSSIN moves by 8 to 35 mV. The channel still gives exactly one edge for each pulse
and none without, and the comparator input recovers without a second crossing, but the bounce is
several times the 13 mV estimated for one edge. On-chip decoupling between VDD and VSS is not
drawn yet and should be weighed with the large-signal work, where a neighbour shares the bond.

Fix: the HIT and TRIG buffers moved to an output supply of their own, and both supplies carry
damped decoupling in the drawn core (notes 1.14 to 1.16). With every supply and ground pin on a
bond, the macro's VSS bounce is 2.9 to 11.3 mV over the corners, the most at ff_cold (package,
extracted core, CI run of commit f005e8c).

1.12 IN clamp
-------------

A 511 keV event lifted IN to 3.1 to 3.3 V at 1000 pe and to 14 to 15 V at 5000 pe (large_signal
on the core without a clamp, tt to ss_hot, no pad diode in the bench), far past the input
device's gate rating. The clamp took five tries:

- Two stacked diode-connected nfet_01v8 passed only about 50 uA per 10 um at 1.5 V because of
  body effect, so 20 mA needed millimetres of width and its capacitance on IN.
- A pfet_01v8_hvt of the needed 350 um with its gate on VSS would leak about 0.14 uA at ss_hot
  and 2.5 uA at the fast, 1.62 V, 85 C crossing (device sweep, hand estimate).
- A 300 um pfet with its gate on PA loaded PA and raised Zin to 242 ohm at tt and 296 ohm at
  ss_hot (schematic).
- A 32 um sense device cut the 0.5 pe slope by 5 to 7 %, and the jitter rose to 17.70 ps at tt
  and 23.55 ps at ss_hot (extracted).
- With the sense device's n-well on VDD, body effect let the clamp go at IN of about 0.8 V, and
  the recovery after 100 pe was 67 ns at tt against 58 ns with the n-well on IN.

Fix: an 8 um pfet sense device between IN and the clamp gate, with its gate on PA and its n-well
on IN, lifts a 120 um nfet_01v8 from IN to VSS, and 50 kohm of res_high_po holds that gate low.
IN - PA is zero at rest and under 0.4 V up to about 5 pe, so both devices sit at V_GS = 0 at
1 pe. Zin rose by 0.8 to 2.1 ohm, the jitter by 0.14 to 0.40 ps and the rise time by 0.011 to
0.015 ns at the four corners (extracted, CI runs of commits 3fac34b and 41ef91e), and the
baseline row moved by 1.5 uV at most (core, extracted, tt, ss_hot and ff_cold). The IN peak is
1.21 to 1.37 V at 5000 pe, and the recovery after 100 pe fell from 81 to 94 ns to 47 to 60 ns
(large_signal, extracted). The extraction holds capacitance only, so the clamp path's contact
and via resistance, about 4 ohm from the kit's Magic values, is not simulated; at 20 mA it
would lift the worst IN peak to about 1.45 V.

1.13 Comparator leakage with EN low
-----------------------------------

At ff, 1.62 V and 85 C the macro drew 6.1 to 6.8 uA with EN low, most of it in the comparator's
second-stage pfet_01v8_lvt pair. A first fix pulled c1p and c1n to vdd with EN low, so that the
pair's gates sat at their sources. It still drew 6.37 uA (startup, ff_cold deck at 1.62 V and
85 C, schematic, a run while designing), because an lvt pfet of 12 um leaks 1.4 to 2.0 uA at
V_SG = 0 there (operating point of the same state, device currents).

Fix: a standard-Vt pfet_01v8 header of 40 um, gated by enb, feeds the second stage's sources, and
the pull-ups were removed so that c1p and c1n carry nothing new. The macro draws 0.68 uA at the
crossing on the schematic and 0.72 uA on the extracted core (startup, ff_cold deck in the CI
run of commit f005e8c, and the crossing ff_hot_low_supply outside CI). The header's drop of
about 10 mV costs 9 ps of 1 pe delay at tt (trigger, schematic, the header against a 400 um
one, runs while designing).

1.14 Output decoupling on n-wells over the substrate
----------------------------------------------------

The first output decoupling used the PMOS capacitors of the analog one, on vddo and vsso. In the
extraction their n-wells put 466 fF between vddo and vss, and a neighbour's TRIG edge on the
shared output bonds moved a 1 pe timestamp by 26 ps (neighbours, tt, extracted core), against
2 ps on the schematic, which has no well capacitance. With that capacitance removed from a copy
of the extraction the move fell to 9.1 ps, and with the estimated HIT and TRIG wire loads also
returned to vsso instead of vss (note 1.15) to 0.85 ps. These were runs while designing on a
layout that no commit holds.

Fix: the output decoupling is six MIM capacitors of 1.37 pF, each behind 101 ohm of res_high_po
(jd_decap_mim), with the bottom plates on vsso and nothing under them. vddo now sees 77 fF to
vss and vsso 77 fF, and the largest move over the corners is 2.09 to 4.55 ps, the worst at
ff_cold (neighbours, extracted core, CI run of commit f005e8c). Each of the two remaining
couplings accounts for about 2 to 3 ps of it (copies of the extraction with one removed,
ff_cold, runs while designing).

1.15 HIT and TRIG wire loads on the analog ground
-------------------------------------------------

The estimated routes of HIT and TRIG outside the core were 15 fF each to vss, so every edge of a
channel pushed about 27 fC into the analog ground. These routes now run over a vsso shield and
their loads return to vsso. The macro is not drawn yet, so the shield is an assumption of the
wire model, and the pending list keeps it open until the macro's drawing holds it.

1.16 Decoupling guard ring on its negative plate
------------------------------------------------

The PMOS decoupling cell first tied its p-tap guard ring to its neg pin. On vddo and vsso that
ring would have joined vsso to the substrate, which Magic and LVS treat as vss. The ring and the
resistors' body are now a third pin, sub, tied to vss in the core for every instance.

1.17 Comparator delay after the output stage moved
--------------------------------------------------

With the buffers moved into their own isolated p-well on vddo and vsso, the 1 pe delay at tt
rose from 1.937 ns to 2.052 ns (model bench, transistor delay, extracted core, CI runs of
commits 123a704 and f005e8c). The header of note 1.13 accounts for 9 ps. The rest follows the
redrawn comparator's wiring: out carries 18.8 fF against 14.5 fF, and gp and gn 45.9 and
41.0 fF against 38.7 and 35.8 fF (extractions of commits 2d33559 and f005e8c compared). The
jitter moved from 17.38 to 17.34 ps at tt (same CI runs), and the delay is not mended yet.
Note 1.20 mends it.

1.18 Threshold step sized on the schematic's peak
-------------------------------------------------

R_th was sized so that one code was 0.05 of the 1 pe peak at PA on the block schematics, whose
estimated wire load on PA was 20 fF against 142 fF drawn. On the drawn core the 1 pe peak is
3.7 % lower, and the DC step from offset 0 to 20 read 0.0540, 0.0520, 0.0582 and 0.0513 pe at
tt, ss_cold, ss_hot and ff_cold (threshold, extracted core, a run while designing at commit
c1d94d9). R_th is now sized on the extraction, 34.71 um long against 37.2 um. The step is
0.0506 pe at tt rather than 0.0500 because the trim row at ss_cold, where the step is 3.9 %
lower, reaches offset 31: there the error is -0.041 pe on average, and 198 of 200 samples land
within 0.1 pe, both misses at offset 31 (trim, ss_cold, extracted core, CI run of commit
f9c1aa6). At 0.0500 pe the first 40 samples put 2 outside, with an average of -0.060 pe at
offset 31 (a run while designing). The trim bench now takes its trip points and that corner's
pe from the extraction, with the same mismatch draws for both.

1.19 The search's edge left up to one step
------------------------------------------

The search keeps the first quiet code, so the DC threshold at b + OFS lay 0 to 1 step above the
programmed value (0.015 to 0.051 pe at the four corners, threshold, extracted core, a run while
designing at commit c1d94d9). A half unit in the DAC now sinks from REF while ARM is low and
from REP once ARM is high. The search runs with ARM low, so the armed threshold lies within half
a step either side of the programmed value (-0.011 to +0.010 pe at the corners, threshold, CI
run of commit f9c1aa6). The replica carries 47.5 units at every code. The half unit is two units
in series, so that it can sit in the drawn DAC's array, and the model takes its size from the
DAC run (half_step, 0.474 to 0.482 of a code, model, same CI run). ARM moves REF by half a step as CAL_DONE
rises, and REF settles on it with R_th C_ref (about 16 ns), which the 16-cycle wait before
CAL_DONE does not cover.

1.20 Comparator loss at small overdrive
---------------------------------------

A 1 ns pulse that only just crosses the DC threshold does not fire: the comparator's output node
must reach the HIT inverter's threshold while PA stays near its peak. The smallest firing pulse
lay 0.034 to 0.067 pe above the DC threshold at offset 10 and 0.051 to 0.086 pe at offset 20
(threshold, extracted core, a run while designing at commit c1d94d9), which grows with the
cube root of the threshold as a fixed charge into out would. Trials on copies of the extraction
showed that the wiring of out and of the first inverter's output hb, not the gain stage, set
most of it. The second stage now drives out with three times the current (XMpb and XMnb three
times XMpa and XMna), the first HIT inverter is three times wider, and the rows are reordered
so that out runs 38 um instead of 60. The loss fell by about a third at every corner, to 0.020
to 0.039 pe at offset 10 and 0.034 to 0.056 pe at offset 20 (a run while designing at commit
1321b8f), and the 1 pe delay at tt from about 2.05 ns to 1.85 ns (trigger, tt). The first
inverter's output hb then set the largest part: it is now joined inside the output stage, with
7.2 fF of wiring against 12.6 fF, and out's gates face away from it. The loss is 0.019 to
0.035 pe at offset 10 and 0.031 to 0.050 pe at offset 20, and the 1 pe delay at tt 1.75 ns
(threshold and model, extracted core, CI run of commit f9c1aa6). The jitter fell from 17.3 to
16.8 ps at tt and from 22.8 to 20.4 ps at ss_hot, and the walk from 1.18 to 1.62 ns to 1.00 to
1.32 ns over the corners (same CI run against that of commit f005e8c).

1.21 Step against temperature
-----------------------------

The LSB follows IREF and R_th, and the 1 pe peak follows Rf and the input device's gm at a fixed
IREF-derived current. R_th and Rf are both res_high_po, so the resistor corner drops out, but gm
falls with temperature and the step in pe rises with it: 3.9 % below tt at ss_cold and 7.7 %
above at ss_hot, with only 1.2 % between ss_cold and ff_cold (threshold, extracted core, CI run
of commit f9c1aa6). At ss_hot and offset 20 the DC threshold is therefore 1.080 pe, and with the
comparator's loss the smallest firing pulse is 1.124 pe against the row's 1.1 pe. R_th cannot
take the difference, because the trim row at ss_cold needs the step there within about 3 % of
0.05 pe. Three attempts are recorded in `doc/attempts/` and named by the row in
`signoff/jackdaw.toml`: the step sized on the extraction with the half step (1.147 pe), the
faster comparator (1.128 pe) and the shorter hb route (1.124 pe). A trial that
fed the units from a diode with source degeneration (a copy of jd_dac, lsb runs at the four
corners) cut the step's rise from ss_cold to ss_hot from 12 % to 5 % but opened a 10 % spread
between ss_cold and ff_cold, and left ss_hot 8 % above tt. A second resistor type of another
temperature coefficient in R_th would track the drift, but the kit's res_xhigh_po loses its
temperature coefficient in ngspice. Tracking gm needs a reference voltage that the macro does
not have, so the row stays unmet and pending with its best figure.

1.22 Copy ratio against the drains' difference
----------------------------------------------

The copy's share of the clamp's current follows the difference of their drain voltages, because
at L = 0.15 um both sit well within reach of drain-induced barrier lowering. The clamp's drain is
IN, which rises from 0.92 V at 500 pe to 1.35 V at 5000 pe, while a copy loaded by a standard
PMOS diode sat at VDD less about 1.1 V and fell with the current. With a 1 um copy the ratio
moved from 210 to 172 between 500 and 5000 pe at ss_cold, and the copy's charge departed from
its straight line by 4 % of the 5000 pe charge (the clamp's preamplifier schematic with the
sensor, copy into a diode, runs while designing).

Fix: the copy is 2 um wide and its diode is a wide lvt device, so the copy's drain sits 0.4 to
0.6 V below VDD, within a few tenths of a volt of IN. The departure fell to 0.3 to 1.7 % over the
corners in the same runs. A longer clamp (L = 0.3 or 0.5 um at two and three times the width)
held the ratio better but lifted IN's peak at 5000 pe to 1.53 and 1.76 V at ss_cold, so the clamp
was kept as it was. The narrow copy is not matched finger for finger, so its ratio is 61 to 77
rather than 60 and its mismatch gives most of the gain's spread between channels.

1.23 Mirror into C_int against its output voltage
-------------------------------------------------

The first converter mirrored the copy 20:1 with lvt devices of L = 0.35 um. Its output put
1/10 to 1/14.5 of the copy onto int instead of 1/20, falling as the event grew, and the ETOT
widths departed from their line by 6.7 % of the 5000 pe width at tt (jd_tot with the
preamplifier's schematic and a 300 ns HIT, runs while designing). The output device's V_SD is
VDD less int, up to 1.4 V, against the diode's few tenths of a volt, and the short lvt device
follows that difference. An output cascode with its gate one diode drop below VDD did not
remove it at L = 0.35 um.

Fix: L = 1 um for the diode and its output, with the cascode. The departure fell to 0.3 to
1.2 % over the corners in the same runs. A cascode on the diode's side as well was tried and
dropped, because the diode's own drain, which is the copy's, leaves no room for it at 1.62 V.

1.24 Small events lost in the mirror's gate charge
--------------------------------------------------

With the long mirror, a 500 pe event at ss_cold put only a fifth of its expected charge onto
int, and its ETOT was 6 ns longer than the pedestal's (same runs). The diode's gate, about 4 pF
of lvt device, must move from its resting V_SG to a working one before the mirror conducts, and
that takes about 1 pC, more than the copy of a 500 pe event (0.7 pC). The charge returns only
as the diode's current falls towards zero, far too slowly to count.

Fix: the diode is held at 2 uA from vbn, and a sink of 90 % of the output's share (0.09 uA) is
taken off at the cascode's source. The remaining 0.01 uA integrates during HIT and adds a few ns
to every width, which the pedestal carries. A 500 pe event at ss_cold gave 37 ns above the
pedestal (energy, extracted core, a run while designing at commit 0c86a11), and 22 ns with the
converter of commit e7fc879, whose pedestal includes a slower comparator. The model's fit found
the remainder worth about 0.07 ns of width for each ns of HIT, more than first estimated.

1.25 A second fall of HIT chopping ETOT
---------------------------------------

In the first whole-channel runs of the converter, ETOT at 4000 and 5000 pe at ff_cold carried a
1 ns pulse at its start and the rows' width went unmeasured (energy, schematic core, runs while
designing). HIT fell twice there. ETOT rose on HIT's first fall, and its edge on the shared VDDO
and VSSO bonds came while the sensor's tail still crossed the comparator's threshold slowly,
which is the likely path. It was not isolated further.

Fix: run-down and ETOT now start on HIT's fall delayed by about 10 ns, so ETOT's rising edge
comes after the comparator has settled and a second fall within the delay merges into one
pulse. HIT falls once in every energy run since. After the review of the energy path (E2) the
run-down is also a latch, which a HIT during the run-down leaves set.

1.26 Threshold of the converter's comparator
--------------------------------------------

vth was sized as 1 uA into about 50 kohm, 50 um of res_high_po at 0.35 um width. The first run
gave 111 mV, so the pedestal's step of 126 mV cleared it by only 15 mV (jd_tot with the
preamplifier's schematic, tt, a run while designing). The resistor is now 22 um long, and vth is
50 to 51 mV at every corner, 66 to 86 mV under the pedestal's step.

1.27 Converter's switching against a neighbour's timestamp
----------------------------------------------------------

With the converter in place the neighbours row read 6.7 ps at tt and 7.0 ps at ff_cold, and
8.2 to 8.4 ps once the delay's and pedestal's drivers were starved with L = 4 um devices on HIT,
against 5 ps (neighbours, extracted core, runs while designing). With jd_tot's HIT input tied
to vss the row read 4.79 ps at ff_cold, so the converter's gates on HIT and its fast charge on
VDD at each HIT were the cause. The pedestal alone draws about 0.14 pC from VDD.

Fix: HIT drives two minimum inverters, the pedestal's plate is driven from 3 uA and 1.5 uA
sources, and the HIT delay recharges from a 5 uA source. The row reads 3.66 ps at tt and
4.31 ps at ff_cold (same benches at the circuit of commit e7fc879). The slow pedestal means that
an event whose HIT ends before int has passed vth, about 40 ns, starts no conversion, so pulses
of 1 and 10 pe give no ETOT.

1.28 Floating delay node with EN low
------------------------------------

The CI run of commit e7fc879 failed powerdown_current at ss_hot with 6.03 uA against 5 uA. With
EN low the HIT delay's 5 uA source is cut, so hsb floated into the threshold of the inverter it
drives. Fix: a minimum pfet gated by EN pulls hsb up. The startup bench at ss_hot then gives
0.84 uA (schematic converter, extracted core, a single run after that CI run).

1.29 Planted fault voided by the pedestal reference
---------------------------------------------------

In the CI run of commit 65c7fcd the fault rundown_not_held did not count as caught. The patch
reaches the energy bench's second converter too, which then gave no pulse, and the deck's
arithmetic on the missing measurement was an ngspice error that voided the run. The deck now
counts the second converter's pulses first and withholds the pedestal when there is not
exactly one. With the fault, energy_monotonic reads 0 at tt (a single run).

2 Benches and tools
===================

2.1 Output redirection in ngspice expressions
---------------------------------------------

In the control language ``let high = v(trig) > half`` redirects the output to a file named
``half`` and leaves ``high`` equal to ``v(trig)``, so an edge count read 1.88 for one edge. Every
comparison inside ``let`` now uses ``gt``, ``lt``, ``ge`` or ``le``. Comparisons in ``if`` and
``while`` are not affected.

2.2 Vectors lost between analyses
---------------------------------

A vector made with ``let`` belongs to the current plot and disappears from view after the next
analysis, which broke the baseline search and the trim bench. Vectors that must survive are
created in the ``const`` plot first. The model's comparator run met it again, with ``index``
made after a noise analysis, and now returns to ``const`` before its loop.

2.3 trrandom argument order
---------------------------

``trrandom(2 200p 60n 0 0)`` reads its third argument as a delay, so the Gaussian noise source had
zero sigma and PA carried 48 nV rms. The sigma is the fourth argument.

2.4 Noise input source
----------------------

``.noise`` aborted with the supply as its input source, which has no AC value, and the plot name
``noise2`` does not survive earlier analyses. The jitter bench uses its own source with an AC
value and reads ``onoise_total`` from the current plot.

2.5 d_cosim bit order
---------------------

Under Icarus, d_cosim fills each port from its node list most significant bit first. With the
list written least significant bit first, the logic saw its clock on an offset pin and never left
reset. The channel bench now lists ofs[4] first and clk last.

2.6 Model pulse injected at its centre
--------------------------------------

The model integrates only the current that arrives after a pulse is injected, so a pulse injected
at its centre lost half its charge and the model delay read 2.56 ns against 1.09 ns on the
transistors. Pulses are now injected 5 ns ahead of their centre. Icarus also crashed on block-local
reals with initialisers inside functions, which are now declared at the top of each function.

2.7 Model fit on the rise time
------------------------------

Fitting the model's two poles to the 10-90 rise and the decay left the half-peak time 63 ps early,
and the model delay 65 ps short (model, tt). The fit now matches the half-peak time, which the
trigger delay at the 0.5 pe code follows, and the error is under 5 ps at tt and ss_cold.

2.8 Channel bench run time
--------------------------

With a 20 ps step limit, and later a 200 ps noise sample time, one corner of the channel bench ran
for more than 20 minutes. The step limit is gone, the noise is sampled every 500 ps and the
pulses come every 50 ns.

2.9 Pulse train switching inside a pulse
----------------------------------------

The channel's pulse train switched from 0.25 pe to 0.8 pe exactly at the centre of the
eleventh pulse, which then carried half of each height and stayed under the threshold, so the
bench counted 9 edges for 10 pulses of 0.8 pe (channel, tt). The height now switches half a
period earlier.

2.10 Model HIT left against the comparator state
------------------------------------------------

The model first scheduled each HIT edge with its own delay. Where the fall delay (1.23 ns at
ss_cold) exceeded the rise delay, noise near the balance code could leave HIT low while PA sat
below the threshold, and the logic bench found baseline code 1 at ss_cold and ss_hot. A new
crossing now replaces the pending edge, as in the comparator, and the logic bench passes at
every corner.

2.11 Unknown-value check in Icarus
----------------------------------

``$isunknown`` reported every fully known output of the reset test as unknown in Icarus 13. The
test checks the reduction XOR of the outputs against ``x`` instead. The planted reset fault
gives 71 unknown outputs with it.

2.12 Routing violations of the search logic
-------------------------------------------

At 35 % core utilisation the stock flow left eight metal-spacing violations on met3 after every
detailed-routing pass. At 20 % it routes with none. The first flow script also read the
antenna count with the wrong separator and stopped; the figures are now read by
``flow/figures.py``, which has tests.

2.13 Macro netlist shadowing the extraction
-------------------------------------------

The macro's netlist included the core's schematic, so a deck that included the macro would have
redefined jd_core after the extraction and simulated the schematic under the drawn cell's name.
The macro now takes jd_core, jd_dac and jd_bias from the cell list of the sign-off
configuration, and benches that need a block's schematic include that block's file directly.

2.14 Device reads on an extracted core
--------------------------------------

The op and zin benches read devices by their ``@m`` paths, which extraction renumbers. The zin
bench now drives IN of the whole macro and reads node values only, and the sensitivities to gm,
Ro and Rf moved to the block bench blk_zin. The op bench builds the macro from the core's block
schematics under other names, so its device reads keep working, and it judges only the
project's headroom row. The planted circuit fault that lengthened Rf in jd_pa no longer reached
the simulated netlist once the core was drawn, and was replaced by one in the bias block.

2.15 Simulation time of the extracted core
------------------------------------------

Magic writes one device for each finger, so the extracted core held 307 MOS instances against
about 45 in its schematic, and one microsecond of the channel bench took 8.5 minutes against 1.9
on the schematic (channel, tt, first microsecond). The full channel run then overran its 30
minutes at every corner, and the 200-sample trim bench took about 45 s a sample. The extraction
is now simulated with each device's parallel fingers merged into one instance of the same total
width and finger count (``make pex``, ``scripts/merge_fingers.py``), which keeps the kit's
binning and the junction geometry, and the channel bench runs at ngspice's default reltol. The
trim bench, whose row the specification judges on the schematic at DC, and the op bench build
the macro from the block schematics. The whole of CI then took 32.5 minutes and 222 minutes of
CPU time on 8 cores (commit 4ea7a3c), still above the aim of about 200 minutes. The trim bench's
operating points each need gmin stepping, about 40 s a sample, and are the next place to gain.


2.16 Trim bench time: gmin stepping at every trip point
-------------------------------------------------------

The trim bench spent 142 of CI's 226 CPU-minutes (200 samples at ss_cold, about 42 s a sample,
CI run of commit c87de5d). Of its 92 operating points a sample, 86 failed plain Newton
iteration within ngspice's 100 iterations and then converged by dynamic gmin stepping, about
800 iterations each. At code 18, an operating point at Itrip = 0 converged directly in 49
iterations, and Itrip of 1 nA, 100 nA, -1 uA or 10 uA made it fail (+1 uA fed through a
resistor failed too, -1 uA through it converged). A DC sweep, which starts each point from the
one before, failed the same way at every point. With mismatch off, it still failed with the
flip-flop on TRIG removed and with the kit buffers replaced by ideal sources (scratch runs).
The cause is not found. Two changes, checked on sample 15 at ss_cold against the old
bench, took the sample from 32.3 s to 19.1 s on one thread:

- ``.options noopiter`` in the trim deck goes to gmin stepping at once and skips the 100
  iterations that fail; the nine figures that sample 15 prints were the same to every digit.
- The shared trip search bisects to 50 nA (0.0025 pe) rather than 1.5 nA, and searches each
  code after the first in a window from the trip before it, 2 uA per code of difference plus
  1 uA each side. A trip within two resolutions of its window's edge is searched again over the
  full range; a scratch run with the window cut twentyfold took that path at three codes and
  gave the same figures to 0.001 pe.

The whole trim bench then took 86 CPU-minutes and 670 s on 8 cores (``signoff sim ... trim
--corner ss_cold``), with 200 of 200 samples within 0.1 pe, the error at offset 31 from -0.048
to +0.078 pe, and offset_before_trim -0.335 pe at 3 sigma, against -0.047 to +0.079 pe and
-0.335 pe before. The model's trip search (model, tt) gave the same delay error, 14.03 ps.
In CI on a clean clone (commit 1455485) the trim bench then took 77 CPU-minutes, and the whole of
CI 21.8 minutes and 150 CPU-minutes on 8 cores, against 33.7 and 226 before. A trip that the
full range does not hold is now reported and set to 1e6 mV, so that its figures fail their rows
rather than take the edge of the range.

2.17 Clamp straps from below the routing band
---------------------------------------------

The clamp cell sits below the core's routing band, and its first drops stopped at the band's
lower edge. That left via2 without met3 (KLayout m3.4_a, Magic met3.4) and the sense device's
gate open in LVS. The drops now cover the band's level from either side.

2.18 Smallest overdrive of the comparator run
---------------------------------------------

The model's comparator run replays the preamplifier's 1 pe shape on REF. With a 3 mV overdrive
the comparator gave no edge within 60 ns at ss_cold, and the failed measure voided the fit. The
overdrive table now starts at 5 mV, which fires at every corner. Smaller overdrives take the
delay of the first point in the model.

2.19 A Verilog keyword as a name
--------------------------------

An array named ``large`` in the model's records bench stopped Icarus with syntax errors on
lines far from it, because ``large``, ``medium`` and ``small`` are charge strengths in Verilog.
It is named ``sizes``.

2.20 A planted fault that voided the model bench
------------------------------------------------

With R_th drawn at the narrow width the 0.5 pe code sits near 1 pe, so 0.8 and 1 pe pulses gave
no TRIG edge in the channel run of the model bench. The failed measure stopped the whole bench,
and the model row read as not measured rather than failed. A pulse size that gives no edge now
prints no delay and is counted in ``transistor_misses`` or ``model_misses``. The bench then still
prints the fit, and the fault fails model_lsb by its value (0.109 pe at tt, scratch copy).

2.21 Model recovery from two large pulses
-----------------------------------------

The model's saturated input node is set by two figures of the preamplifier run, the time PA
stays more than 0.5 pe below its rest after 30 pe and after 100 pe. Above the swing the model
drains at least the swing over tau_decay, so it cannot stay below that level for as long as the
core after 30 pe (36.5 against 36.9 ns at tt), and a root search for the slow time constant
failed. The fit now takes the end of the range that a time lies beyond (100 tau_decay here), and
prints the model's own times beside the core's, so that the miss shows (model, every corner).

2.22 Records run time
---------------------

The model's recovery search waited 8 us after each trial, so one corner of the records took 11
minutes. Each trial now waits until the model's input node is back at rest, and a corner takes
4.5 minutes (tt, tb_records alone).

2.23 Extraction not redone after a block change
-----------------------------------------------

The ``pex`` target depended on ``spice/jd_core.spice`` alone, so a change to one of the core's
block schematics left an old extraction in place. It now depends on all four.

2.24 Plot names inside ngspice file names
-----------------------------------------

In the control language ``$curve_plot.frequency`` is not expanded and reads as a missing vector,
and a variable inside a file name must be written ``{$size}``. The zin and stability decks and
the model's preamplifier run use the braced form.

2.25 Title line taken as a netlist line
---------------------------------------

The results table finds the netlist of each row from the decks that its bench includes. It
skipped the first line of every included file as a title, so the jitter row read as schematic.
Only a deck's own first line is its title.

2.26 Run time after the clamp
-----------------------------

In CI on a clean clone the whole sign-off took 101 CPU-minutes at commit 41ef91e, against 174 at
commit 3fac34b. The trim bench fell from 77 to 42 CPU-minutes and the channel bench from about 10
to 4.2 minutes a corner, with no change to either deck. The IN clamp, in jd_pa's schematic and in
the drawn core, is the only change to what those benches simulate, and the cause of the speed-up
was not looked into.

2.27 Jitter histogram outside its window
----------------------------------------

The model's jitter histogram had fixed bins from 0.9 to 1.1 ns, set when the 1 pe delay was near
1.1 ns on the schematic. On the extracted core the delay is 1.64 to 2.54 ns, so every bin was
empty and the first curve of it was flat at zero. The bins now lie about each corner's mean,
and the curve script stops on a histogram with no pulse in it.

2.28 Temperature lost on reset
------------------------------

The startup deck repeats its power-down at 1.62 V and 85 C in the fast corner's run. With
`option temp = 85` placed before `reset`, the run stayed at -10 C, because reset restores the
deck's own temperature, and the crossing read 0.20 uA. The option now follows the reset.

2.29 Clamp current of the wrong sign
------------------------------------

The neighbours bench finds the clamp's onset where the current through its sense source passes
2 mA. That current leaves the macro, so the source reads it negative and the first run found no
onset. The deck now measures the negated current.

2.30 Resistor length in the decoupling
--------------------------------------

Magic measures a res_high_po body 0.16 um inside its marker and refuses a body under 0.35 um,
so the decoupling's 0.5 um resistors failed its rules. They are drawn and netlisted at 0.51 um.

2.31 Trim samples drawn afresh
------------------------------

The decoupling and the comparator's header added devices with mismatch to the block schematics
that the trim bench simulates, so the fixed seeds now fall on other draws. The trim row went from
200 to 198 of 200 samples (195 needed). Both misses are at offset 31, 0.1155 and 0.1044 pe above
the target. There the error is +0.028 pe on average with a standard deviation of 0.026 pe, and
-0.040 to +0.116 pe over all 200 samples (trim, ss_cold, schematic, CI run of commit f005e8c).
The mean pe of the samples is 76.01 mV against 76.10 mV before, so the step itself did not move.
The error at offset 31 is the one that R24 of the design review concerns, which note 1.18 closes.


2.32 Wire loads below the drawing
---------------------------------

The block schematics that the stability, op and block benches simulate carried estimated wire
loads, 20 to 26 fF on PA against 142 fF drawn, and the DC benches' macro loaded PA not at all.
`scripts/core_wires.py` now writes the loads of spice/wires from the merged extraction, each
net's total parasitic capacitance lumped to VSS, and `make test` fails when the committed files
differ from the current extraction by more than 1 fF or 2 %. On those loads the preamplifier's
margin is 80.0 to 81.5 degrees and the replica's 75.1 to 76.9 degrees, against 82.6 to 83.7 and
75.8 to 77.5 degrees on the estimates (stability, schematic with extracted loads, runs while
designing at commit c1d94d9). Nets inside a block's subcircuit cannot be loaded from outside it
and stay without a load, among them the cascode source of the preamplifier (133 fF drawn).

2.33 Vectors made in an operating point's plot
----------------------------------------------

The threshold bench's first version built its offsets after an `op` and before `setplot
const`, so they lived in that analysis's plot and were gone when trip.inc ran, which failed on
`length(trip_codes)`. The bench now returns to the const plot before making them.

2.34 Half step in the channel bench's LSB
-----------------------------------------

The channel bench takes the LSB from REF at the last trial code and at the final code. The trial
code is read while ARM is low, with the half unit still on REF, so the difference held half a
step too few and the LSB read 3.51 mV at ss_hot against 3.66 mV (channel and threshold, a run
while designing). The bench now divides by the code difference less half a code.

2.35 Comparator tail at half its width
--------------------------------------

The planted fault cmp_tail_halved draws the comparator's first-stage tail with 8 of its 16
fingers. It raises the comparator's loss from 0.025 to 0.036 pe at offset 10 at tt and from
0.030 to 0.041 pe at ss_hot, and it lowers the jitter at ss_hot from 22.3 to 20.4 ps
(threshold and jitter, extracted core, a copy with the fault, runs while designing on the
comparator of commit 1321b8f). On the final comparator its smallest firing pulse at offset 10 is
0.591 pe at ss_hot against the row's 0.6 pe (fault run, CI of commit f9c1aa6). No row that holds
catches it, and it stands as a listed miss in `signoff/pending`. The fault half_step_swapped,
which swaps the half step's switches, lifts the smallest firing pulse at ss_hot and offset 10 to
0.648 pe and fails that row (same CI run).

2.36 Attempt records and the curve runs
---------------------------------------

The first CI run with the threshold rows gave pulse_threshold_20 as an error rather than an open
item, because its out_of_reach entries were written as sentences where signoff takes the paths of
record files. The three attempts are now files in `doc/attempts/`, each with the threshold
bench's printed figures and the run that printed them. `make threshold-curve` first stopped on
signoff sim's exit status, which is non-zero whenever a row misses at a corner it runs, though
every corner had written its curve. The target now ignores that status and fails only when a
corner's curve file is missing or empty.

2.37 Number reader written twice
--------------------------------

`scripts/core_wires.py` began with its own copy of the SPICE number and continuation-line readers
of `scripts/merge_fingers.py`. Both now take them from `scripts/spice_text.py`, and the merged
extraction and the wire files came out the same.

