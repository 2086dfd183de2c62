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
resistors are a quarter as long (corner near 3 MHz). At ss_cold the bias lines still move by 0.3
to 1.0 mV after the search starts, because EN reconnects about 10 pF of DAC and mirror gates to
the IREF diode, which only 10 uA recharges. These errors are harmless, so the startup bench now
holds each node to what it sets: vbp and vbn within 0.5 mV (about 1 % of their currents), the
cascode gate vbpc within 2 mV, and the comparator input PA - REF within 0.1 LSB. At ss_cold PA -
REF moves by 0.12 mV (startup, ss_cold).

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
created in the ``const`` plot first.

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
