# jackdaw-edge SiPM timing channel

## 1 Description

jackdaw-edge turns a single-photoelectron current pulse from a silicon photomultiplier into one
1.8 V CMOS edge, fired on the pulse's leading edge. It is one channel of a time-of-flight PET
detector chip in SKY130 (sky130A, 1.8 V devices only) and works from 1.62 V to 1.98 V and from
-10 C to 85 C. A 6-bit threshold DAC of its own and a baseline search after reset remove the
channel's offset, so the threshold can be set in steps of about 0.05 pe from the channel's own
baseline. A second output, ETOT, gives each event's energy as a pulse whose width is linear in
the charge from 500 to 5000 pe.

Every figure in this datasheet is marked with the netlist it comes from. The core (preamplifier,
replica, gain stage, comparator and the supply decoupling) is drawn, and every bench that includes it simulates its
extracted netlist with wiring capacitance. The DAC, the bias block and the energy converter are
not drawn and are simulated as schematics with estimated wire loads, and the figures of the real-number model are
marked as such.

## 2 Pins

The channel's pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, the analog blocks |
| VDDO, VSSO | supply | output supply at the voltage of VDD, for the HIT and TRIG buffers only; may be shared between channels |
| VSSIN | ground | input ground, bonded beside the sensor's return; carries only the steady current of the preamplifier and the replica (about 0.5 mA), shared with no other channel |
| VSSCL | ground | return of the IN clamp, bonded at the sensor's return; may be shared between the clamps of several channels and with nothing else |
| IN | analog in | SiPM anode, 30 pF sensor, current into the pin |
| IREF | analog in | 10 uA reference current into the pin |
| CLK | in | 50 MHz calibration clock |
| EN | in | enable; low powers the channel down and holds the logic in reset; must be low until VDD is valid |
| OFS[4:0] | in | threshold above the baseline, in steps of 0.05 pe; sampled 16 cycles before CAL_DONE rises |
| TRIG | out | trigger edge, armed once the search is done |
| ETOT | out | energy pulse, from HIT's fall for a width linear in the event's charge, armed with TRIG |
| CAL_DONE | out | the search has finished and the channel is armed |
| THR[5:0] | out | applied DAC code, the baseline code plus OFS |

### 2.1 Block pins

The pins of each block are those of its subcircuit in `spice/` or of its module in `rtl/`, in
the order written there. The analog blocks take their bias lines from jd_bias.

jd_pa, the preamplifier, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | load source and cascode |
| vss | ground | body of the feedback and filter resistors and of the clamp |
| vssin | ground | source and isolated p-well of the input device |
| vsscl | ground | source of the IN clamp and end of its gate pull-down |
| in | analog in | input device gate and end of the feedback resistor |
| pa | analog out | output, falling with the pulse at IN |
| vbp | bias in | load source gate, filtered inside the block |
| vbpc | bias in | load cascode gate |
| copy | analog out | drain of the clamp's copy, 1/61 to 1/77 of the clamp's current, to jd_tot |

jd_parep, the quarter-size replica, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | load source, DAC return source and cascode |
| vss | ground | body of the feedback and filter resistors |
| vssin | ground | input device, its p-well and C_rep |
| rep | analog out | baseline at the rest level of PA, carrying the 47-unit standing draw of the DAC |
| vbp | bias in | source gates, filtered inside the block |
| vbpc | bias in | cascode gate |

jd_gs, the gain stage, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | followers, loads and local bias |
| vss | ground | tail, follower drains and local bias |
| inp | analog in | PA |
| inn | analog in | REF |
| gp | analog out | positive output, gp - gn = A (inp - inn) |
| gn | analog out | negative output |
| vbp | bias in | local bias source gate |

jd_cmp, the comparator, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | both stages and the second stage's header switch |
| vss | ground | both stages and the power-down pull-down |
| vddo | supply | HIT buffer and TRIG gate and driver |
| vsso | ground | HIT buffer and TRIG gate and driver, in an isolated p-well |
| inp | analog in | gp of the gain stage |
| inn | analog in | gn of the gain stage |
| en | in | enable; low cuts the second stage from vdd and pulls its output to vss, so HIT and TRIG rest low |
| arm | in | TRIG gate |
| hit | out | high while inp is below inn, ungated |
| trig | out | HIT gated by ARM, sized for 50 fF and a flip-flop pin |
| vbp | bias in | local bias source gate |
| c1p | analog out | first-stage output, brought out for the jitter bench only |
| c1n | analog out | first-stage output, brought out for the jitter bench only |

jd_dac, the threshold DAC, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | REF source |
| vss | ground | unit sinks and source mirror |
| vssin | ground | return of C_ref |
| rep | analog in | replica output, the top of R_th |
| ref | analog out | threshold, REP - (code - 16) LSB once armed, half an LSB lower while ARM is low |
| d0 to d5 | in | code, d0 the least significant bit |
| arm | in | ARM; low puts the half unit on REF |
| vbn | bias in | gate of the unit sinks |
| vbp | bias in | not connected inside the block |

jd_bias, the bias block, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | PMOS diodes and pull-ups |
| vss | ground | reference diode and NMOS sinks |
| iref | analog in | 10 uA reference current into the pin, still drawn while EN is low |
| en | in | enable; low clamps vbn to vss and pulls vbp and vbpc to vdd |
| vbp | bias out | PMOS source gate line |
| vbpc | bias out | PMOS cascode gate line |
| vbn | bias out | NMOS unit gate line |

jd_decap, the damped decoupling of VDD, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| pos | supply | n-well, drains and sources of the eight PMOS capacitors |
| neg | ground | far end of the eight series resistors |
| sub | ground | guard ring and the substrate under the resistors, vss in the core |

jd_decap_mim, the damped decoupling of VDDO, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| pos | supply | far end of the six series resistors |
| neg | ground | bottom plates of the six MIM capacitors |
| sub | ground | guard ring and the substrate under the resistors, vss in the core |

jd_core, the drawn core (jd_pa, jd_parep, jd_gs, jd_cmp, jd_decap and jd_decap_mim), has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | all four blocks and the analog decoupling |
| vss | ground | all four blocks, the analog decoupling and the substrate |
| vddo | supply | output buffers of jd_cmp and the output decoupling |
| vsso | ground | output buffers of jd_cmp and the output decoupling |
| vssin | ground | input ground of jd_pa and jd_parep |
| vsscl | ground | return of the IN clamp |
| in | analog in | SiPM input |
| en | in | enable of the comparator |
| rep | analog out | replica output to the DAC |
| ref | analog in | threshold from the DAC |
| arm | in | TRIG gate |
| hit | out | comparator output, ungated |
| trig | out | trigger output |
| vbp | bias in | PMOS source gate line |
| vbpc | bias in | PMOS cascode gate line |
| copy | analog out | drain of the clamp's copy, to jd_tot |

jd_tot, the energy converter, has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | mirror, comparator, logic and run-down |
| vss | ground | C_int's floor, run-down, comparator and logic |
| vddo | supply | ETOT buffer |
| vsso | ground | ETOT buffer |
| copy | analog in | copy current from jd_core, sunk into the mirror's diode |
| hit | in | comparator output of jd_core |
| arm | in | gate of ETOT |
| en | in | low holds the comparator's output at "below"; the bias lines cut every current |
| vbn | bias in | run-down, standing current and cascode-bias sinks |
| vbp | bias in | comparator tail and load, threshold current |
| etot | out | energy pulse |

jd_afe, the analog macro (jd_core, jd_dac, jd_bias and jd_tot with their routes), has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | analog ground and substrate |
| vddo | supply | output supply, at the voltage of vdd |
| vsso | ground | output ground |
| vssin | ground | input ground, bonded beside the sensor's return |
| vsscl | ground | clamp return, bonded at the sensor's return |
| in | analog in | SiPM anode |
| iref | analog in | 10 uA reference current into the pin |
| en | in | enable of the bias and the comparator |
| d0 to d5 | in | DAC code from jd_search, d0 the least significant bit |
| arm | in | TRIG gate and the DAC's half step, from jd_search |
| hit | out | comparator output to jd_search |
| trig | out | trigger output |
| etot | out | energy output |

jd_search, the search logic, has the following ports.

| Port | Direction | Description |
|---|---|---|
| clk | in | 50 MHz calibration clock |
| en | in | low resets at once, and the release passes two flops |
| hit | in | comparator output, passed through two flops |
| ofs[4:0] | in | threshold above the baseline code, in LSB |
| dac[5:0] | out | DAC code, 16 at reset and the trial codes during the search |
| arm | out | high once the search is done, the same as cal_done |
| cal_done | out | the search has finished and the channel is armed |
| thr[5:0] | out | applied DAC code, the same as dac |

## 3 Operation

### 3.1 Signal path

The preamplifier (jd_pa) is a shunt-feedback common-source stage with an nfet_01v8_lvt input at
0.38 mA (blk_pa, tt, schematic), a cascoded pfet_01v8 load and a 3.3 kohm res_high_po feedback resistor. Its input
impedance follows 1/gm of the input device, and its output PA falls by about 64 mV for one pe at
tt (blk_pa, tt, schematic). The replica (jd_parep) is the same circuit at a quarter of the size with a 4 pF MIM capacitor
on its input and no sensor, and its output REP tracks the DC level of PA.

A clamp from IN into VSSCL holds IN within the input device's gate rating once the preamplifier
runs out of swing, near 8 pe. An 8 um pfet with its gate on PA and its n-well on IN senses IN - PA,
which is zero at rest and under 0.4 V up to about 5 pe, and lifts the gate of a 120 um nfet from
IN to VSSCL, which a 50 kohm pull-down to VSSCL otherwise holds low. Both devices sit at V_GS = 0
at 1 pe, so the clamp adds no noise or leakage there. Its current returns through VSSCL, a pin
bonded at the sensor's return and shared only by clamps, never through VSS or VSSIN.

The input devices of the preamplifier and the replica sit in isolated p-wells, and they, C_rep
and the DAC's C_ref return to VSSIN rather than VSS. The sensor holds IN at its own ground for
the length of a pulse, so PA, REP and REF must follow that ground, and a step of VSS against it
then reaches the gain stage only as common mode.

The DAC (jd_dac) steers 63 unit sinks of 0.4 uA between REP and REF, and a 16-unit source feeds
REF, so REF = REP - (code - 16) LSB through R_th of about 8.3 kohm, with an LSB of 3.33 mV at tt
(threshold bench, tt, extracted core, CI run of commit f9c1aa6). A half unit, two units in
series, sinks from REF while ARM is low and from REP once ARM is high. The replica always carries
47.5 units. REF is filtered by a 2 pF MIM capacitor.

The gain stage (jd_gs) lifts PA and REF through PMOS source followers into an NMOS pair with poly
loads and a gain of about 4 (blk_gs, tt, schematic). The comparator (jd_cmp) has a low-gain NMOS first stage with PMOS
diode loads (the nodes c1p and c1n), a mirrored second stage and an inverter buffer. HIT is its
ungated full-swing output and TRIG is HIT gated by ARM. Everything from the inverter buffer on
runs from the output supply VDDO and VSSO. The bias block (jd_bias) derives every current from
IREF and cuts its outputs while EN is low, with the IREF diode still conducting, so the bench's
10 uA keeps flowing into IREF. While EN is low a standard-Vt header cuts the comparator's second
stage from VDD and its output is pulled to VSS, so HIT and TRIG rest low. The macro then draws
0.14 to 0.69 uA over the corners and 0.71 uA at ff, 1.62 V, 85 C (startup, extracted core, CI
run of commit f9c1aa6), IREF's current aside.

### 3.2 Threshold and trim

After EN rises the search logic (jd_search) finds, with ARM low, the first code at which HIT stays
low, the baseline code b, and applies b + OFS before it raises ARM. While ARM is low the DAC's
half unit sits on REF, so every trial code lies half a step above the same code armed, and the
armed threshold at b + OFS lies within half a step either side of OFS steps above the channel's
baseline. ARM moves REF by that half step as CAL_DONE rises, and REF settles on it within about
50 ns (three times R_th C_ref).

One step is 0.0506 of the noise-free 1 pe peak at PA at tt on the drawn core. The LSB follows
IREF and R_th while the pe follows Rf and the input device's gm, which falls with temperature, so
one step in the corner's own pe is 3.9 % lower at ss_cold and 7.7 % higher at ss_hot (design
notes, 1.21). The step is sized slightly above 0.05 pe so that the trim at ss_cold holds at
offset 31.

Two thresholds are given for each offset. The DC threshold is the fall of PA at which HIT rises
under a steady current into IN, in that corner's pe. The pulse threshold is the smallest 1 ns
pulse that gives a TRIG edge, in pe of 160 fC, and lies above the DC threshold by what the
comparator loses on a short pulse at small overdrive. Both follow the channel's own DC search and
are listed in the following table (threshold bench, extracted core, CI run of commit f9c1aa6).

| Corner | 1 pe at PA (mV) | Step (pe) | Search's edge (pe) | DC, OFS 10 (pe) | Pulse, OFS 10 (pe) | DC, OFS 20 (pe) | Pulse, OFS 20 (pe) |
|---|---|---|---|---|---|---|---|
| tt | 65.74 | 0.0506 | +0.010 | 0.518 | 0.540 | 1.023 | 1.058 |
| ss_cold | 73.34 | 0.0487 | -0.011 | 0.477 | 0.512 | 0.962 | 1.013 |
| ss_hot | 67.18 | 0.0545 | -0.010 | 0.538 | 0.564 | 1.080 | 1.124 |
| ff_cold | 61.71 | 0.0481 | -0.008 | 0.475 | 0.494 | 0.954 | 0.985 |

The pulse threshold at OFS 20 is above the project's row of 0.9 to 1.1 pe at ss_hot, where the
step alone puts the DC threshold at 1.08 pe, and that row stays open (section 8). Figure 8 in
section 4.1 gives both thresholds against OFS at every corner.

OFS 0 places the armed threshold within half a step of the baseline, where HIT follows the noise,
so it is a trim point and not an operating code. At OFS 1 the margin can be as small as half a
step, about 2.7 times the rms noise at PA, and the channel then fires on noise.

At 1.62 V, ss and -10 C, over 200 mismatch samples on the drawn core's extraction, each with its
own pe, offsets 0, 10, 20 and 31 land within 0.1 pe of their targets in 200, 200, 200 and 198
samples, 198 in all (trim, ss_cold, extracted core, CI run of commit f9c1aa6). The step there is
0.0465 to 0.0506 pe, and the error at offset 31 is -0.041 pe on average with a standard
deviation of 0.023 pe, from -0.131 to +0.024 pe. Both misses are at offset 31.

### 3.3 Search timing

The search runs on CLK after EN rises. Its steps are listed in the following table.

| Step | Cycles | Action |
|---|---|---|
| Reset release | 2 | EN through a two-flop synchroniser |
| Settle | 64 | bias, replica and REF settle at code 16 |
| Bit k, for k = 4 down to 0 | 8 + 16 | trial code, wait 8 cycles, count the synchronised HIT over 16 cycles, keep bit k on 8 or more |
| Apply | 1 | code = min(result + 1 + OFS, 63) |
| Arm | 16 | REF settles on the final code, then CAL_DONE and ARM rise and take the DAC's half unit off REF |

The search takes 205 cycles (4.1 us) from EN.

The logic is reset only by a low EN, so EN must stay low while VDD ramps and until VDD is within
its range (1.62 V or above), and must then rise once for each search. With EN already high at
power-up the logic starts in an unknown state and never searches. OFS is sampled once, at the
clock edge of the Apply step, 16 cycles before CAL_DONE rises, and must be stable from the rise
of EN until then. A later change of OFS takes effect only after EN has been low again. The reset
test (`make reset-test`, row logic_reset) starts the logic with EN low and fails on any output
that is still unknown after reset.

### 3.4 Large signals

A 511 keV event in a fast scintillator gives a few thousand photoelectrons over about 40 ns, and
a pile-up of dark pulses up to about 100 pe in one nanosecond. Each gives exactly one TRIG edge,
whose width follows the sensor's own tail, because TRIG stays high while the tail current exceeds
about 11 uA (0.5 pe at PA through Rf). The clamp holds IN at most 1.21 to 1.37 V above VSSIN at
5000 pe over the corners, and a second channel on the same VDD, VSS, VDDO, VSSO and VSSCL bonds, with its own VSSIN
bond and an idle sensor, gives no edge. The recovery time is the start of the first following
1 pe pulse, from the centre of a pulse or the onset of an event, that gives a TRIG edge of its
own. It is listed against the event size in the following table, from the large_signal bench
(extracted core, 1 nH and 0.2 ohm on every supply and ground pin) and from the model's records.

| Event | tt, core and model | ss_cold, core and model | ss_hot, core and model | ff_cold, core and model | IN peak over the corners | TRIG width over the corners |
|---|---|---|---|---|---|---|
| 1 pe | 9.8, 8.8 ns | 9.7, 9.8 ns | 11.4, 9.8 ns | 7.4, 8.8 ns | 0.548 to 0.597 V | 6.0 to 7.1 ns |
| 10 pe | 22.5, 20.5 ns | 22.1, 20.5 ns | 26.2, 22.5 ns | 18.7, 18.6 ns | 0.590 to 0.638 V | 18.3 to 23.1 ns |
| 100 pe | 48.9, 47.9 ns | 61.1, 61.5 ns | 52.9, 51.8 ns | 43.3, 44.9 ns | 1.024 to 1.086 V | 43.3 to 60.1 ns |
| 1000 pe, 40 ns decay | 269.7, 247.1 ns | 271.0, 250.0 ns | 277.3, 252.0 ns | 263.2, 245.1 ns | 0.966 to 1.118 V | 242.0 to 248.3 ns |
| 5000 pe, 40 ns decay | 334.1, 311.5 ns | 335.4, 314.5 ns | 341.6, 316.4 ns | 327.5, 309.6 ns | 1.209 to 1.376 V | 306.6 to 312.9 ns |

The core's figures come from the large_signal bench of the sign-off run of commit f9c1aa6, and
the model's from `make -j4 model-records` on the same tree. The recovery search moves its trial
pulse 10 % later after each miss, so a recovery can step by about a tenth between runs, as at
1000 pe at ff_cold (236.9 ns at commit 41ef91e).

The model follows the core within 3.7 ns up to 100 pe. After events of 1000 and 5000 pe it
recovers 18 to 26 ns early at every corner, because the core's input node still holds
charge at the clamp when the sensor's tail falls below the threshold current, and the model's
does not.

### 3.5 Supplies and neighbours

The channel is tiled, and neighbouring pixels fire together because light is shared between
them, so one bond of each supply may serve several channels. The HIT and TRIG buffers run from
VDDO and VSSO, at the voltage of VDD, so that their edge currents close through the output bonds.
Their NMOS devices sit in an isolated p-well on VSSO, because a p-tap outside a deep n-well is the
substrate, which is VSS. The clamp returns through VSSCL. VSSIN carries only the steady current
of the preamplifier and the replica, and each channel keeps its own VSSIN bond.

Both supplies are decoupled on chip. VDD to VSS has eight PMOS capacitors of 1.8 pF, each behind
101 ohm of res_high_po (14.5 pF behind 12.6 ohm). VDDO to VSSO has six MIM capacitors of
1.37 pF, each behind 101 ohm (8.2 pF behind 16.8 ohm), with nothing under the plates, because a
well on VDDO over the substrate would carry every TRIG edge into VSS. Each series resistance is
near sqrt(L/C) for the 2 nH of a supply's two bonds, so the ring with the bonds is damped. HIT
and TRIG leave the core over a VSSO shield, which the drawing of the macro must keep.

The figures with two extracted channels on shared VDD, VSS, VDDO, VSSO and VSSCL bonds (1 nH
and 0.2 ohm each), each with its own VSSIN bond and sensor, are listed in the following table
(neighbours, supply and package benches, CI run of commit f9c1aa6).

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Largest move of a 1 pe timestamp, neighbour's 3 pe from 3 ns before to 0.5 ns after | 3.78 ps | 2.70 ps | 2.79 ps | 4.53 ps |
| 0.8 pe and 0.25 pe pulses under the neighbour's TRIG edges and 5000 pe clamp onset | one edge each, none | one edge each, none | one edge each, none | one edge each, none |
| Idle channel beside a neighbour's 3 pe pulse and 5000 pe event | no edge | no edge | no edge | no edge |
| Peak impedance, VDD-VSS, 1 MHz to 4 GHz | 17.1 ohm | 17.3 ohm | 17.4 ohm | 17.4 ohm |
| Peak impedance, VDDO-VSSO | 21.6 ohm | 20.6 ohm | 20.6 ohm | 24.3 ohm |
| The macro's own VSS bounce, pulses of 1 to 10 pe | 6.5 mV | 4.0 mV | 3.3 mV | 12.2 mV |

The two bonds alone reach 50.3 ohm at 4 GHz. The largest timestamp move comes with the
neighbour's pulse 1.5 ns ahead, so that its TRIG edge lands while the channel's own pulse rises.
What remains of it follows the extracted coupling of VDDO and VSSO to the substrate, about 77 fF
each, mostly the output wells and the MIM bottom plates (design notes, 1.14).

### 3.6 Energy

A copy device of 2 um beside the 120 um IN clamp shares the clamp's gate and source, so it sinks
1/61 to 1/77 of the clamp's current. jd_tot mirrors that copy 20:1 into C_int, a 1 pF MIM
capacitor on VSS. The charge integrates while HIT is high. About 10 ns after HIT falls, a 1 uA
run-down current discharges C_int, and ETOT is high from then until C_int passes a threshold of
50 mV above VSS. At each trigger a pedestal of about 0.13 V (at 1.8 V, in proportion to VDD)
lifts C_int, so every event of a few hundred pe or more crosses the threshold. A HIT shorter than
about 40 ns ends before that, and pulses of 1 and 10 pe give no ETOT. ETOT is gated by ARM and
driven from VDDO and VSSO. C_int is held at VSS while the converter is idle and while ARM is low.

The copy's share of the clamp's current follows the difference of the two drains, so the mirror's
diode is a wide lvt device that holds COPY within a few tenths of a volt of IN (design notes,
1.22). The diode carries a standing 2 uA so that a small event's copy is not spent on its gate
(design notes, 1.24). Every width carries the pedestal, so each channel's energy scale is
calibrated on its own photopeak with an offset and a gain.

The figures from the energy bench are listed in the following table (extracted core, bonds of the
neighbours bench, 0.5 pe code, events with a 40 ns decay, runs at the circuit of commit e7fc879).

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ETOT width at 500 pe | 213.8 ns | 194.5 ns | 238.3 ns | 192.3 ns |
| ETOT width at 5000 pe | 721.7 ns | 618.6 ns | 708.5 ns | 636.1 ns |
| Pedestal (no copy, a 500 pe HIT) | 180.9 ns | 173.0 ns | 201.5 ns | 164.3 ns |
| Gain | 0.113 ns/pe | 0.094 ns/pe | 0.104 ns/pe | 0.099 ns/pe |
| Largest departure from the 500 to 5000 pe line | 0.76 % | 0.79 % | 0.30 % | 1.03 % |
| TRIG's rise to ETOT's fall, worst event | 1039 ns | 942 ns | 1032 ns | 951 ns |
| C_int above its floor at 5000 pe | 0.67 V | 0.51 V | 0.56 V | 0.69 V |

The gain's spread over 50 mismatch samples at tt is about 10 % (sigma over mean, energy_gain
bench, block schematics; the results table gives the figure of the CI run). The gain is below
the plan's 0.15 ns/pe so that C_int stays under 0.7 V at 5000 pe. A second event during the run-down
adds its copy to C_int and ends ETOT while its own HIT is high; ETOT then rises again and runs
until C_int reaches the threshold. With two 1000 pe events 400 ns apart at tt, ETOT was high
from 274 to 402 ns and from 664 to 867 ns (`make energy-pileup`, extracted core, the first
converter at commit 0c86a11). A second event during the first one's HIT merges with it.

The curve of ETOT width against charge (`etot_width.png`) and the model's energy spectrum
(`energy_spectrum.png`) are drawn by `make curves` after `make model-records`; neither was drawn
for this datasheet, because the model records were not rerun on the final converter.

## 4 Characteristics

The figures below are those of the sign-off run in CI of commit 7d72648 on a clean clone, one
column for each corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -10 C, high
resistors and capacitors), ss_hot (ss, 1.62 V, 85 C, high) and ff_cold (ff, 1.98 V, -10 C, low).
The bench of each figure is named in section 7.

signoff itself marks every figure as schematic, because the DAC and the bias block are not drawn.
The Source column is read from the decks instead: extracted where a bench includes the drawn
core, schematic where it builds the blocks from their schematics (headroom and the
stability loops, with the extraction's wire loads), model for the model bench's figures, and logic for the search logic's benches.

<!-- results table: generated by scripts/results_table.py, do not edit -->
The table below lists every row of `signoff run signoff/jackdaw.toml` (verdict OPEN) in the order of the specification's figures, then the main function, stability and start-up, the search logic and the project's own rows. Each corner gives the value and whether it meets the limits. Source names the netlist: extracted where the bench includes the drawn core and simulates its extraction, schematic, model, or logic for the search logic's own benches.

| Row | Min | Max | Unit | tt | ss_cold | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| jitter |  | 25 | ps | 16.76 met | 14.34 met | 20.44 met | 14.89 met | extracted | pass |
| jitter_stretch |  | 15 | ps | 16.76 missed | 14.34 met | 20.44 missed | 14.89 met | extracted | stretch |
| rise_time | 0.8 | 2 | ns | 1.596 met | 1.658 met | 1.771 met | 1.455 met | extracted | pass |
| input_impedance | 150 | 300 | ohm | 215.3 met | 217.4 met | 257.2 met | 188.1 met | extracted | pass |
| trim_yield | 0.975 |  |  |  | 0.995 (mean of 200 samples) met |  |  | extracted | pass |
| offset_before_trim |  |  | pe |  | -0.3046 to 0.2821 (3sigma of 200 samples) |  |  | extracted | stretch |
| search_completes | 1 |  |  | 1 met | 1 met | 1 met | 1 met | extracted | pass |
| fires_0p8pe | 10 | 10 |  | 10 met | 10 met | 10 met | 10 met | extracted | pass |
| quiet_0p25pe |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| power |  | 9 | mW | 2.713 met |  |  |  | extracted | pass |
| model_agreement |  | 100 | ps | 16.37 met | 23.03 met | 25.16 met | 21.71 met | model | pass |
| walk_stretch |  | 1.5 | ns | 1.15 met | 1.154 met | 1.319 met | 1.001 met | extracted | stretch |
| trigger_typical | 1 | 1 |  | 1 met |  |  |  | extracted | pass |
| stability_preamp | 45 |  | deg | 80.84 met | 80.06 met | 80.49 met | 81.47 met | schematic | pass |
| stability_replica | 45 |  | deg | 74.96 met | 76.28 met | 75.62 met | 74.36 met | schematic | pass |
| startup | 1 |  |  | 1 met | 1 met | 1 met | 1 met | extracted | pass |
| logic_bench |  | 0 |  | 0 met |  |  |  | logic | pass |
| logic_reset |  | 0 |  | 0 met |  |  |  | logic | pass |
| flow_setup_slack | 0 |  | ns | 13.01 met |  |  |  | logic | pass |
| flow_hold_slack | 0 |  | ns | 0.0709 met |  |  |  | logic | pass |
| flow_violations |  | 0 |  | 0 met |  |  |  | logic | pass |
| headroom | 100 |  | mV | 185.3 met | 118.8 met | 186.5 met | 192.4 met | schematic | pass |
| ground_step_quiet |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| ground_step_0p25pe |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| ground_step_0p8pe |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| package_1pe | 1 | 1 |  | 1 met | 1 met | 1 met | 1 met | extracted | pass |
| package_3pe | 1 | 1 |  | 1 met | 1 met | 1 met | 1 met | extracted | pass |
| package_10pe | 1 | 1 |  | 1 met | 1 met | 1 met | 1 met | extracted | pass |
| package_quiet |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| powerdown_hit |  | 0.1 | V | 3.304e-07 met | 1.695e-09 met | 1.085e-06 met | 5.439e-07 met | extracted | pass |
| powerdown_current |  | 5 | uA | 0.3066 met | 0.2597 met | 0.8401 met | 0.1565 met | extracted | pass |
| large_signal_in_peak |  | 1.8 | V | 1.271 met | 1.38 met | 1.291 met | 1.213 met | extracted | pass |
| large_signal_single_edge |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| large_signal_neighbour |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| package_vss_bounce |  | 30 | mV | 6.777 met | 4.263 met | 3.556 met | 11.32 met | extracted | pass |
| powerdown_crossing |  | 5 | uA |  |  |  | 1.125 met | extracted | pass |
| neighbours_timestamp |  | 5 | ps | 3.648 met | 2.188 met | 2.36 met | 4.298 met | extracted | pass |
| neighbours_trig_0p8pe |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| neighbours_trig_0p25pe |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| neighbours_clamp_0p8pe |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| neighbours_clamp_0p25pe |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| neighbours_idle |  | 0 |  | 0 met | 0 met | 0 met | 0 met | extracted | pass |
| supply_impedance |  | 1 |  | 0.4301 met | 0.4093 met | 0.4106 met | 0.4846 met | extracted | pass |
| logic_bench_corners |  | 0 |  | 0 met | 0 met | 0 met | 0 met | logic | pass |
| model_lsb | 0.04 | 0.06 | pe | 0.05065 met | 0.04876 met | 0.0546 met | 0.04811 met | model | pass |
| trim_yield_offset_0 |  |  |  |  | 1 (mean of 200 samples) |  |  | extracted | stretch |
| trim_yield_offset_10 |  |  |  |  | 1 (mean of 200 samples) |  |  | extracted | stretch |
| trim_yield_offset_20 |  |  |  |  | 1 (mean of 200 samples) |  |  | extracted | stretch |
| trim_yield_offset_31 |  |  |  |  | 0.995 (mean of 200 samples) |  |  | extracted | stretch |
| step_typical | 0.049 | 0.051 | pe | 0.05064 met |  |  |  | extracted | pass |
| pulse_threshold_10 | 0.4 | 0.6 | pe | 0.5408 met | 0.5123 met | 0.565 met | 0.4941 met | extracted | pass |
| pulse_threshold_20 | 0.9 | 1.1 | pe | 1.059 met | 1.014 met | 1.124 missed | 0.9859 met | extracted | open |
| energy_monotonic | 1 |  |  | 1 met | 1 met | 1 met | 1 met | extracted | pass |
| energy_linearity |  | 3 | % | 0.763 met | 0.7958 met | 0.2981 met | 1.032 met | extracted | pass |
| energy_width |  | 1000 | ns | 721.7 met | 618.6 met | 708.5 met | 636.1 met | extracted | pass |
| energy_dead_time |  | 1500 | ns | 1039 met | 942.1 met | 1032 met | 950.6 met | extracted | pass |
| energy_1pe |  | 0 | ns | -180.9 met | -173 met | -201.5 met | -164.3 met | extracted | pass |
| energy_swing |  | 0.9 | V | 0.6716 met | 0.5121 met | 0.5563 met | 0.6921 met | extracted | pass |
| energy_gain_spread |  | 0.1 |  | 0.09618 (sigma/mean of 50 samples) met |  |  |  | schematic | stretch |
| model_energy |  | 3 | % | 0.4259 met | 0.2046 met | 0.2244 met | 0.4562 met | model | pass |
<!-- end of results table -->

### 4.1 Curves

The curves below are drawn by `scripts/curves.py` from the files that the benches write into
their run folders, with one line for each corner, and `make curves` draws them all from the last
sign-off run, the model records and the threshold curve runs. Each caption names the run and the netlist.

![1 pe pulse at PA](curves/pa_pulse.png)

*Figure 1. PA minus its rest level for a 1 pe pulse. Extracted core, from the model bench of
`signoff run signoff/jackdaw.toml` at commit f9c1aa6.*

![Input impedance](curves/zin.png)

*Figure 2. Input impedance at IN of the whole macro with the sensor attached, 10 points a
decade. The dotted line marks 100 MHz, where the input_impedance row is judged. Extracted core,
from the zin bench of `signoff run signoff/jackdaw.toml` at commit f9c1aa6.*

![Preamplifier loop gain](curves/loop_preamp.png)

*Figure 3. Loop gain of the preamplifier with the sensor and the gain stage as loads, opened
between the feedback resistor and the input gate. Schematic with the extraction's wire loads, from `signoff run
signoff/jackdaw.toml` (stability bench) at commit f9c1aa6.*

![Trigger delay against pulse size](curves/delay.png)

*Figure 4. Trigger delay against pulse size at the 0.5 pe code, transistors (solid) and model
(dashed). Extracted core and the model fitted in the same run, from the model bench of
`signoff run signoff/jackdaw.toml` at commit f9c1aa6.*

![Recovery after large pulses](curves/recovery.png)

*Figure 5. Recovery time and IN peak after pulses and events of 1 to 5000 pe. Extracted core,
from the large_signal bench of `signoff run signoff/jackdaw.toml` at commit f9c1aa6.*

![S-curve and pulse-height sweep](curves/scurve.png)

*Figure 6. Noisy S-curve at DC around the baseline code, and share of pulses that fire at the
0.5 pe code against pulse size. Model, from `make model-records` at commit f9c1aa6.*

![Jitter histogram](curves/jitter_histogram.png)

*Figure 7. Trigger delay of 1000 pulses of 1 pe at the 0.5 pe code in 10 ps bins, with the rms
jitter of each corner. Model, from `make model-records` at commit f9c1aa6.*

![Threshold against OFS](curves/threshold.png)

*Figure 8. Smallest 1 ns pulse that fires TRIG (solid) and DC threshold (dashed) against OFS
after the channel's own search, with 0.05 pe a code dotted. Extracted core, from `make
threshold-curve` (threshold bench with curve = 1) at commit f9c1aa6.*

### 4.2 Block figures

Each block bench in `benches/blocks/` drives one block, or a block and its load, on its own and
judges no row. jd_core, jd_afe and jd_search have no block bench, so their figures are the
rows of the results table above. `make block-tables` runs the benches and writes the tables
below.

<!-- block tables: generated by scripts/block_tables.py from `make block-tables`, do not edit -->
The block figures below come from `make block-tables` at commit f9c1aa6, which runs `signoff sim signoff/jackdaw.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold` for each block bench. Every figure comes from block schematics, with the wire loads that `make wires` takes from the extraction inside the core and estimated ones outside it.

#### jd_pa

The figures of jd_pa from blk_pa and blk_zin are listed in the following table.

| Figure | Printed as | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Supply current | blk_pa.i_pa_ma | mA | 0.3793 | 0.3685 | 0.3854 | 0.3757 |
| PA at rest | blk_pa.pa_dc | V | 0.5484 | 0.5915 | 0.5431 | 0.5452 |
| Transconductance of the input device | blk_pa.gm_ms | mS | 7.225 | 7.584 | 6.483 | 7.778 |
| Output resistance at PA | blk_pa.ro_kohm | kohm | 9.531 | 9.488 | 10.46 | 8.751 |
| Feedback resistor | blk_zin.rf_kohm | kohm | 3.308 | 3.721 | 3.721 | 2.857 |
| Input impedance at 100 MHz | blk_zin.zin_pa_ohm | ohm | 225 | 229 | 272.2 | 194.4 |
| Phase of the input impedance at 100 MHz | blk_zin.zin_pa_phase_deg | deg | 15.97 | 17.97 | 18.3 | 13.33 |
| Sensitivity of Zin to the input device's gm | blk_zin.zin_sens_gm |  | -1.019 | -1.025 | -1.031 | -1.011 |
| Sensitivity of Zin to the output resistance | blk_zin.zin_sens_ro |  | -0.1607 | -0.1626 | -0.1444 | -0.1691 |
| Sensitivity of Zin to the feedback resistor | blk_zin.zin_sens_rf |  | 0.4806 | 0.5198 | 0.5662 | 0.4094 |
| Peak at PA for 1 pe | blk_pa.pa_peak_mv | mV | 63.86 | 71.22 | 65.24 | 60.01 |
| Rise time at PA for 1 pe, 10-90 % | blk_pa.pa_rise_ns | ns | 1.66 | 1.73 | 1.85 | 1.507 |
| Slope at PA at half height for 1 pe | blk_pa.pa_slope_mvns | mV/ns | 39.4 | 42.14 | 36.2 | 40.59 |
| Noise at PA, rms, 10 kHz to 10 GHz | blk_pa.pa_noise_mv | mV | 0.5899 | 0.5664 | 0.6526 | 0.5363 |
| Part of it from the input device | blk_pa.noise_input_mv | mV | 0.4802 | 0.4585 | 0.5367 | 0.431 |
| Part of it from the load source | blk_pa.noise_load_mv | mV | 0.2835 | 0.2802 | 0.3099 | 0.262 |
| Part of it from the load cascode | blk_pa.noise_cascode_mv | mV | 0.0936 | 0.08977 | 0.1022 | 0.08534 |
| Part of it from the feedback resistor | blk_pa.noise_rf_mv | mV | 0.08761 | 0.08162 | 0.0943 | 0.08308 |
| Input device above V_dsat | blk_pa.margin_pa_input_mv | mV | 469.9 | 523 | 449.2 | 476.5 |
| Load source above V_dsat | blk_pa.margin_pa_load_mv | mV | 187.7 | 163.2 | 188.8 | 195 |
| Load cascode above V_dsat | blk_pa.margin_pa_cascode_mv | mV | 831.3 | 646.2 | 622.2 | 1033 |

#### jd_parep

The figures of jd_parep from blk_pa are listed in the following table.

| Figure | Printed as | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Supply current | blk_pa.i_rep_ma | mA | 0.1134 | 0.1101 | 0.1151 | 0.1125 |
| REP at rest | blk_pa.rep_dc | V | 0.5478 | 0.5906 | 0.5426 | 0.5445 |
| REP minus PA at rest | blk_pa.rep_offset_mv | mV | -0.6279 | -0.9597 | -0.4791 | -0.6916 |
| Standing draw of the DAC, from a stand-in sink | blk_pa.i_sink_ua | uA | 19.71 | 19.89 | 19.56 | 19.81 |
| Load source above V_dsat | blk_pa.margin_rep_load_mv | mV | 187.3 | 162.9 | 188.5 | 194.6 |
| Load cascode above V_dsat | blk_pa.margin_rep_cascode_mv | mV | 832.1 | 647.4 | 623 | 1034 |

#### jd_gs

The figures of jd_gs from blk_gs are listed in the following table.

| Figure | Printed as | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Supply current | blk_gs.gs_current_ma | mA | 0.4937 | 0.4635 | 0.4921 | 0.4978 |
| Input level of PA and REF in the bench | blk_gs.gs_in_level_v | V | 0.6213 | 0.6853 | 0.6415 | 0.5783 |
| Output common mode | blk_gs.gs_out_cm_v | V | 1.51 | 1.295 | 1.275 | 1.741 |
| Gain for a 1 pe step (72 mV) | blk_gs.gs_gain |  | 3.515 | 3.985 | 3.654 | 3.15 |
| Small-signal gain at 1 MHz | blk_gs.gs_gain_small |  | 3.69 | 4.096 | 3.777 | 3.344 |
| Gain at 1.4 pe over gain at 1 pe | blk_gs.gs_gain_1p4pe_over_1pe |  | 0.9563 | 0.9602 | 0.9678 | 0.9471 |
| Differential output for 1 pe | blk_gs.gs_swing_1pe_mv | mV | 253.1 | 286.9 | 263.1 | 226.8 |
| Bandwidth, -3 dB | blk_gs.gs_f3db_ghz | GHz | 0.6995 | 0.6591 | 0.6188 | 0.799 |
| Output rise, 10-90 %, for a 1 ns input edge | blk_gs.gs_rise_1ns_input_ns | ns | 0.9486 | 0.9673 | 0.9882 | 0.9162 |
| Output rise, 10-90 %, for a 20 ps input edge | blk_gs.gs_rise_own_ns | ns | 0.5153 | 0.5488 | 0.5815 | 0.4547 |
| Input capacitance at PA, 100 MHz | blk_gs.gs_cin_pa_ff | fF | 1.115 | 2.353 | 1.67 | 0.9482 |
| Input capacitance at REF, 100 MHz | blk_gs.gs_cin_ref_ff | fF | 1.124 | 2.355 | 1.67 | 0.9627 |
| Noise referred to PA, rms, 10 kHz to 10 GHz | blk_gs.gs_noise_at_pa_mv | mV | 0.4205 | 0.3618 | 0.4589 | 0.4065 |
| Pair above V_dsat | blk_gs.gs_margin_pair_mv | mV | 950.1 | 636.6 | 674.2 | 1245 |
| Tail above V_dsat | blk_gs.gs_margin_tail_mv | mV | 374.3 | 488.5 | 370.9 | 341.7 |
| PA follower source above V_dsat | blk_gs.gs_margin_follower_src_p_mv | mV | 365.8 | 36.37 | 132.7 | 634.2 |
| REF follower source above V_dsat | blk_gs.gs_margin_follower_src_n_mv | mV | 365.8 | 36.37 | 132.7 | 634.2 |
| Local bias source above V_dsat | blk_gs.gs_margin_bias_mv | mV | 963.9 | 757.2 | 781.4 | 1150 |
| Pair above V_dsat, inputs at 0.45 V | blk_gs.gs_margin_pair_at_0p45_mv | mV | 1101 | 843.9 | 843.8 | 1357 |
| Tail above V_dsat, inputs at 0.45 V | blk_gs.gs_margin_tail_at_0p45_mv | mV | 239.9 | 304.1 | 221.8 | 241 |
| Pair above V_dsat, inputs at 0.65 V | blk_gs.gs_margin_pair_at_0p65_mv | mV | 924.9 | 667.1 | 666.8 | 1182 |
| Follower source above V_dsat, inputs at 0.65 V | blk_gs.gs_margin_follower_src_at_0p65_mv | mV | 339.4 | 68.09 | 125 | 568.2 |

#### jd_cmp

The figures of jd_cmp from blk_cmp are listed in the following table.

| Figure | Printed as | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Supply current at rest | blk_cmp.cmp_current_idle_ma | mA | 0.4153 | 0.3361 | 0.3909 | 0.4629 |
| Input common mode from the gain stage | blk_cmp.cmp_in_cm_v | V | 1.511 | 1.296 | 1.276 | 1.742 |
| Input overdrive for 0.1 pe above the threshold | blk_cmp.cmp_overdrive_0p1pe_mv | mV | 26.26 | 29.91 | 27.03 | 23.76 |
| Input overdrive for 0.5 pe above the threshold | blk_cmp.cmp_overdrive_0p5pe_mv | mV | 129.3 | 148.1 | 133.6 | 116.7 |
| Input overdrive for 1 pe above the threshold | blk_cmp.cmp_overdrive_1pe_mv | mV | 248.6 | 285.8 | 259.3 | 222.6 |
| Delay from the gain-stage output crossing zero to HIT, 0.1 pe overdrive | blk_cmp.delay_gs_to_hit_od0p1_ns | ns | 0.658 | 0.6725 | 0.7783 | 0.6145 |
| Delay from the gain-stage output crossing zero to HIT, 0.5 pe overdrive | blk_cmp.delay_gs_to_hit_od0p5_ns | ns | 0.4825 | 0.5103 | 0.5639 | 0.4343 |
| Delay from the gain-stage output crossing zero to HIT, 1 pe overdrive | blk_cmp.delay_gs_to_hit_od1_ns | ns | 0.4557 | 0.4848 | 0.5303 | 0.4075 |
| Delay from PA through jd_gs to TRIG, 0.1 pe overdrive | blk_cmp.delay_pa_to_trig_od0p1_ns | ns | 1.002 | 1.079 | 1.206 | 0.8996 |
| Delay from PA through jd_gs to TRIG, 0.5 pe overdrive | blk_cmp.delay_pa_to_trig_od0p5_ns | ns | 0.8071 | 0.8937 | 0.9605 | 0.7053 |
| Delay from PA through jd_gs to TRIG, 1 pe overdrive | blk_cmp.delay_pa_to_trig_od1_ns | ns | 0.7708 | 0.8575 | 0.9148 | 0.6715 |
| TRIG rise, 10-90 %, into 50 fF and a flip-flop | blk_cmp.trig_rise_ps | ps | 67.68 | 90.63 | 88.65 | 55.42 |
| TRIG fall, 90-10 %, into the same load | blk_cmp.trig_fall_ps | ps | 53.54 | 64.41 | 71.94 | 43.4 |
| HIT edges for six pulses | blk_cmp.edges_hit |  | 6 | 6 | 6 | 6 |
| TRIG edges for three pulses with ARM high | blk_cmp.edges_trig_arm_high |  | 3 | 3 | 3 | 3 |
| TRIG edges for three pulses with ARM low | blk_cmp.edges_trig_arm_low |  | 0 | 0 | 0 | 0 |
| First-stage pair above V_dsat | blk_cmp.cmp_margin_pair_mv | mV | 195.1 | 167.8 | 207.8 | 187.8 |
| First-stage tail above V_dsat | blk_cmp.cmp_margin_tail_mv | mV | 659.6 | 409.5 | 398.2 | 925.5 |
| Local bias source above V_dsat | blk_cmp.cmp_margin_bias_mv | mV | 915.1 | 708.5 | 724.3 | 1107 |

#### jd_dac

The figures of jd_dac from blk_dac are listed in the following table.

| Figure | Printed as | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| LSB, from the end points | blk_dac.lsb_mv | mV | 3.32 | 3.576 | 3.673 | 2.947 |
| Largest DNL | blk_dac.dnl_max_lsb | LSB | 0.01082 | 0.02233 | 0.02098 | 0.01024 |
| Largest INL | blk_dac.inl_max_lsb | LSB | 0.1357 | 0.1333 | 0.118 | 0.1512 |
| REF minus REP at code 0 | blk_dac.ref_rep_c0_mv | mV | 53.79 | 57.1 | 59.03 | 48.28 |
| REF minus REP at code 16 | blk_dac.ref_rep_c16_mv | mV | 0.341 | -0.4506 | -0.05169 | 0.8129 |
| REF minus REP at code 31 | blk_dac.ref_rep_c31_mv | mV | -49.58 | -54.21 | -55.27 | -43.51 |
| REF minus REP at code 63 | blk_dac.ref_rep_c63_mv | mV | -155.4 | -168.2 | -172.4 | -137.4 |
| REF minus REP at code 16, in LSB | blk_dac.code16_shift_lsb | LSB | 0.1027 | -0.126 | -0.01407 | 0.2759 |
| REF source against 16 sink units | blk_dac.source_err_pct | % | 0.6419 | -0.7876 | -0.08795 | 1.724 |
| REF at code 0, REP from a stand-in | blk_dac.ref_c0_v | V | 0.6028 | 0.7063 | 0.7082 | 0.4972 |
| REF at code 63, REP from a stand-in | blk_dac.ref_c63_v | V | 0.3937 | 0.481 | 0.4768 | 0.3116 |
| Sink unit current | blk_dac.unit_ua | uA | 0.4041 | 0.3922 | 0.3833 | 0.4245 |
| Source unit current | blk_dac.source_unit_ua | uA | 0.4065 | 0.3885 | 0.3825 | 0.4316 |
| Current drawn from REP at code 0 | blk_dac.irep_c0_ua | uA | 19.14 | 18.63 | 18.18 | 20.03 |
| Current drawn from REP at code 63 | blk_dac.irep_c63_ua | uA | 18.98 | 18.49 | 18.05 | 19.85 |
| Current drawn from REP, in sink units | blk_dac.irep_units |  | 47.35 | 47.52 | 47.42 | 47.19 |
| Settling to half an LSB, code 15 to 16 | blk_dac.settle_ns | ns | 11.32 | 15.81 | 16.43 | 6.99 |
| Excursion outside the step, code 15 to 16 | blk_dac.glitch_mv | mV | 0.07637 | 0.1193 | 0.1085 | 0.09282 |
| REF within half an LSB after EN rises, code 31 | blk_dac.startup_us | us | 0.9697 | 0.9857 | 1.063 | 0.8991 |
| REF error at the end of the start-up run | blk_dac.startup_end_mv | mV | -2.356e-06 | -5.395e-05 | -9.823e-06 | 2.603e-06 |
| Sink units above V_dsat, code 0 | blk_dac.sink_margin_c0_mv | mV | 412.9 | 467.7 | 448.5 | 334.4 |
| Sink units above V_dsat, code 63 | blk_dac.sink_margin_c63_mv | mV | 262.6 | 349.5 | 309.2 | 198.4 |
| REF source above V_dsat, code 0 | blk_dac.source_margin_c0_mv | mV | 1088 | 813.7 | 792.6 | 1380 |
| REF source above V_dsat, code 63 | blk_dac.source_margin_c63_mv | mV | 1297 | 1039 | 1024 | 1566 |
| Source mirror sink above V_dsat | blk_dac.mirror_margin_mv | mV | 577.6 | 346.2 | 462 | 720.6 |

#### jd_bias

The figures of jd_bias from blk_bias are listed in the following table.

| Figure | Printed as | Unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| IREF pin | blk_bias.iref_v | V | 0.6476 | 0.6827 | 0.6346 | 0.6519 |
| VDD minus vbp | blk_bias.vbp_drop_v | V | 1.088 | 1.164 | 1.01 | 1.132 |
| vbpc | blk_bias.vbpc_v | V | 0.4587 | 0.2187 | 0.3277 | 0.6157 |
| vbn | blk_bias.vbn_v | V | 0.6476 | 0.6827 | 0.6346 | 0.6519 |
| PMOS unit on vbp (W=8, L=0.5) | blk_bias.pmos_unit_ua | uA | 9.978 | 9.532 | 9.81 | 10.22 |
| NMOS unit on vbn (W=2, L=8) | blk_bias.nmos_unit_ua | uA | 0.4034 | 0.3901 | 0.3816 | 0.4254 |
| IREF pin, EN low | blk_bias.off_iref_v | V | 0.6476 | 0.6827 | 0.6346 | 0.6519 |
| PMOS unit, EN low | blk_bias.off_pmos_unit_ua | uA | 9.048e-07 | 7.2e-07 | 3.053e-06 | 1.081e-06 |
| NMOS unit, EN low | blk_bias.off_nmos_unit_ua | uA | 5.564e-07 | 5.02e-07 | 2.377e-06 | 5.056e-07 |
<!-- end of block tables -->

## 5 Behavioural model

`model/jd_channel_model.sv` is a real-number SystemVerilog model of the analog channel. Gaussian
current pulses of 1 ns FWHM, and scintillation events with a rise and a decay time, pass an
amplifier pole (tau_rise) into the input node, which decays with tau_decay and is scaled to the
1 pe peak at PA. PA's drop stops at its swing, beyond which the input node decays with the slower
tau_slow, and the node itself stops at the clamp level. First-order Gaussian noise of the rms at
PA is added, and HIT rises when PA falls below the threshold (code - balance code) LSB, raised
by the half step (half_step, in codes) while ARM is low, after a
comparator delay interpolated against the overdrive, and falls a fixed delay after PA recovers.

The model bench (`python3 model/fit.py` under signoff) fits every parameter at each corner from
three block runs and compares the result with a fourth run of the whole channel, which gives the
fit nothing. Its decks are listed in the following table.

| Deck | Circuit | Gives |
|---|---|---|
| `benches/model_pa.sp` | drawn core, bias, sensor at IN, REF held 0.5 pe below PA through R_th and C_ref | 1 pe pulse at PA (peak, half-peak time and decay, so pe_mv, tau_rise and tau_decay), noise at PA (noise_mv), swing and time below 0.5 pe after 30 and 100 pe (swing_mv, tau_slow and clamp_mv) |
| `benches/model_cmp.sp` | drawn core, bias, quiet sensor, REF driven with the 1 pe shape of the first run | REF at which HIT trips with PA at rest, then the delay from that crossing to TRIG and back for overdrives of 5 to 300 mV (od_mv, delay_ns, fall_delay_ns) |
| `benches/model_dac.sp` | whole macro at DC, quiet sensor, every second code from 0 to 40 armed, and code 16 with ARM low | REF - PA at each code, so the step per code (lsb_mv), the code at which REF meets the trip (balance_code) and the half step (half_step) |
| `benches/model_channel.sp` | whole macro with the search at DC, 0.5 pe code | transistor trigger delay for 0.8, 1, 2, 3, 5 and 10 pe, compared with the model at the same code |
| `benches/model_share.sp` | drawn core with the sensor, COPY into a replica of jd_tot's input | the copy's charge for events of 200 to 5000 pe, the share table |
| `benches/model_tot.sp` | jd_tot alone, an event-shaped current into COPY and a HIT pulse | ETOT width against the copy's charge and the pedestal against HIT's length, the conversion table |
| `benches/model_energy.sp` | whole macro at the 0.5 pe code, one 2000 pe event | transistor ETOT width, compared with the model's (row model_energy) |

The model's 1 pe delay against the transistors is the model_agreement row. The model bench also
prints the difference at 0.8 pe and 3 pe, and the row model_lsb holds the fitted step between 0.04
and 0.06 pe of the same corner. The logic bench (`python3 model/fit.py --logic`) repeats the
block runs at its corner and runs the search logic's self-checking bench
(`model/tb_logic.sv`) around that fit, so the logic is checked against the circuit of the same run
at every corner (rows logic_bench and logic_bench_corners). `model/params/` holds the parameters
of each corner as generated by `make model-params`, for quick runs of `make logic-test` while the
logic is edited.

The fitted parameters and the comparison of the sign-off run of commit f9c1aa6 are listed in
the following table (model bench, drawn core extracted).

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 pe peak at PA, pe_mv | 65.75 mV | 73.36 mV | 67.18 mV | 61.72 mV |
| Amplifier pole, tau_rise | 1.278 ns | 1.447 ns | 1.529 ns | 1.056 ns |
| Input node decay, tau_decay | 4.666 ns | 4.412 ns | 5.212 ns | 4.339 ns |
| Swing of PA, swing_mv | 540.1 mV | 584.6 mV | 532.8 mV | 538.0 mV |
| Clamp level, clamp_mv | 3673 mV | 5964 mV | 3363 mV | 3639 mV |
| Time below 0.5 pe after 30 pe, core and model | 36.89, 36.50 ns | 37.13, 36.66 ns | 42.75, 42.14 ns | 32.21, 32.10 ns |
| Time below 0.5 pe after 100 pe, core and model | 46.89, 46.89 ns | 59.26, 59.26 ns | 50.16, 50.16 ns | 43.14, 43.14 ns |
| Noise at PA, noise_mv | 0.655 mV | 0.628 mV | 0.723 mV | 0.597 mV |
| Threshold step, lsb_mv | 3.330 mV | 3.577 mV | 3.668 mV | 2.969 mV |
| Threshold step in pe (model_lsb) | 0.0507 | 0.0488 | 0.0546 | 0.0481 |
| Half step while ARM is low, half_step | 0.477 code | 0.482 code | 0.474 code | 0.481 code |
| Balance code, model and whole channel's baseline | 15.79, 16 | 16.23, 16 | 16.16, 16 | 15.15, 15 |
| Delay at 0.8 pe, transistors and model | 2.029, 2.04 ns | 2.172, 2.18 ns | 2.503, 2.52 ns | 1.622, 1.63 ns |
| Delay at 1 pe, transistors and model | 1.746, 1.75 ns | 1.891, 1.90 ns | 2.148, 2.15 ns | 1.405, 1.40 ns |
| Delay at 3 pe, transistors and model | 1.021, 1.01 ns | 1.163, 1.16 ns | 1.297, 1.28 ns | 0.793, 0.78 ns |
| Difference at 0.8, 1 and 3 pe | 11.3, 4.0, 11.5 ps | 7.9, 9.0, 2.8 ps | 16.9, 2.4, 17.2 ps | 7.6, 5.4, 12.8 ps |

The model's baseline code, the first code above the balance less the half step, equals the
whole channel's at every corner.

The slow time constant reached the end of its range, 100 tau_decay, at every corner, because the
model cannot stay below 0.5 pe after 30 pe for as long as the core (design notes, 2.21), and the
model's time there is 0.1 to 0.6 ns short. The model's delays are resolved to its 10 ps step.

`make -j4 model-records` fits every corner afresh and runs the model's noisy S-curve, a
pulse-height sweep, a jitter histogram of 1000 pulses of 1 pe and the recovery after large pulses
(`model/tb_records.sv`), records too long for CI. Their figures are listed in the following table.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S-curve, last code with every sample high | 15 | 15 (16: 97.5 %) | 15 (16: 91.0 %) | 14 (15: 88.7 %) |
| S-curve, first code with no sample high | 17 (16: 3.3 %) | 17 | 17 | 16 |
| Pulse size that fires every time at the 0.5 pe code | 0.60 pe | 0.55 pe | 0.60 pe | 0.55 pe |
| Largest pulse size that never fires there | 0.50 pe | 0.45 pe | 0.50 pe | 0.45 pe |
| Jitter of 1000 pulses of 1 pe | 16.54 ps | 14.65 ps | 19.96 ps | 14.31 ps |
| Mean 1 pe delay | 1.753 ns | 1.901 ns | 2.148 ns | 1.404 ns |

The records come from `make -j4 model-records` on the tree of commit f9c1aa6, whose fits match
those of its sign-off run. The S-curve takes 400 samples 20 ns apart at each code, and the
pulse-height sweep 100 pulses of each size in steps of 0.05 pe. The model's jitter is within
0.6 ps of the jitter row's estimate, 0.2 to 0.6 ps below it except at ss_cold, 0.3 ps above. That estimate divides the noise at the comparator's first stage
by the slope there, while the model adds the noise at PA with a correlation time of tau_rise.

## 6 Layout

The core (jd_pa, jd_parep, jd_gs, jd_cmp and the two decoupling cells) is drawn by `layout/jd_core.py` with klayout.db
from the PDK's layers, and `make layout` writes `build/gds/jd_core.gds`. Devices are drawn as
fingers with a dummy at each end of every row, and every current mirror uses fingers of its
reference's width. The gain stage's pair and followers, and the comparator's first-stage pair,
diode loads and second-stage pair, are placed as mirrored ABBA rows. The input devices sit in an
isolated p-well in deep n-well, tapped only to VSSIN, and every block has its own guard ring. The
capacitors are MIM and sit over the devices. The IN clamp has a cell of its own below the routing
band, and IN and VSSCL reach it on 2.7 um met3 straps with via arrays. The comparator's output
buffers sit in an isolated p-well on VSSO with their PMOS devices in an n-well on VDDO, and VDDO
and VSSO leave the comparator on 3.7 um met3 straps. The PMOS decoupling of VDD lies left of the
clamp, and the MIM decoupling of VDDO right of the comparator, with no device or other metal
under its plates. The picture below is made from the GDS by
`make layout-picture` (`scripts/layout_png.py`).

![jd_core layout](jd_core_layout.png)

The figures of the drawn core are listed in the following table. The area is from `signoff run
signoff/jd_core.toml` in the CI run of commit f9c1aa6, and the capacitances were summed from its
extraction (`make pex`), each counting every capacitor on the net.

| Figure | Value |
|---|---|
| Size | 288.0 um x 148.7 um |
| Area | 42678 um2 |
| DRC (KLayout deck and Magic), LVS | clean |
| PA | 142.3 fF, 60.6 fF of it to the supplies |
| IN, inside the core | 86.4 fF, 68.5 fF of it to the supplies |
| c1p, c1n | 38.2 fF, 35.4 fF |
| gp, gn | 47.1 fF, 42.2 fF |
| Comparator out, first HIT inverter's output hb | 22.9 fF, 7.2 fF |
| VDDO to VSS, VSSO to VSS | 77.3 fF, 77.2 fF |

PA carries most of its wiring inside the preamplifier, against the cascode node and VSSIN. The
comparator's second stage drives out with three times the current of its first version, and hb is
joined inside the output stage, so the 1 pe trigger delay at tt is 1.75 ns extracted (model
bench, CI run of commit f9c1aa6) against 2.05 ns before (design notes, 1.20). The decoupling
cells take about a quarter of the area (5455 and 6089 um2).

## 7 Verification

The benches are listed in the following table. Each runs at the four corners unless noted.

| Bench | What it measures |
|---|---|
| trigger | one pe at the 0.5 pe code, TRIG edges (tt) |
| zin | input impedance at 100 MHz at IN of the whole macro, with the sensor attached |
| rise | 10-90 % rise of the gain-stage output for one pe |
| jitter | .noise at c1p-c1n (10 kHz to 10 GHz) at the baseline code over the slope at the 0.5 pe crossing |
| stability | loop gain of the preamplifier and the replica by the Tian probe, with the real loads and the extraction's wire loads |
| startup | supply ramp with EN low, then EN, every bias and signal node settled 1.32 us after EN; HIT, TRIG and the supply current with EN low, and in the ff_cold run the supply current with EN low at 1.62 V and 85 C |
| power | mean supply current over a quiet transient (tt) |
| walk | trigger time at 1 pe and 10 pe |
| channel | the whole channel with the search logic in ngspice d_cosim, 10 pulses of 0.25 pe and 10 of 0.8 pe |
| trim | DC search and trip points at offsets 0, 10, 20 and 31 and each sample's 1 pe peak, 200 mismatch samples on the drawn core's extraction (ss_cold) |
| threshold | after the DC search, the DC threshold and, by bisection on the charge, the smallest firing 1 ns pulse at offsets 10 and 20, each difference from 0.05 pe a code split into the step, the search's edge and the comparator's loss |
| op | margin above V_dsat of every current source, cascode, input device and pair, REF at codes 0 and 63 (block schematics with the extraction's wire loads) |
| ground_step | VSS stepped by +-2, +-5 and +-10 mV against the sensor's ground at the 0.5 pe code, then 0.25 pe and 0.8 pe pulses 2 and 5 ns after each 10 mV step |
| package | 1 nH and 0.2 ohm on every supply and ground pin, pulses of 1, 3 and 10 pe and 1 us without a pulse; the macro's VSS bounce |
| neighbours | two channels on shared VDD, VSS, VDDO, VSSO and VSSCL bonds: timestamp move for 3 pe at the neighbour from 3 ns before to 0.5 ns after a 1 pe pulse, 0.8 pe and 0.25 pe pulses under the neighbour's TRIG edges and its clamp onset at 5000 pe, an idle channel beside a 5000 pe event |
| supply | impedance of VDD-VSS and VDDO-VSSO through their bonds, 1 MHz to 4 GHz, against the bonds alone (AC) |
| core | the drawn core alone, PA against REP at rest (signoff/jd_core.toml, with the core's DRC and LVS) |
| energy | events of 500 to 5000 pe and pulses of 1 and 10 pe on the neighbours bench's bonds: ETOT width, dead time, C_int's swing, linearity, and the pedestal from a second converter on the same HIT |
| energy_gain | ETOT gain from 500 and 5000 pe, block schematics, 50 mismatch samples at tt |
| large_signal | 1, 10 and 100 pe pulses and 1000 and 5000 pe events on bonded supplies, with a quiet second channel: IN peak, TRIG edges and width, recovery for a following 1 pe pulse |
| model | model fit from the preamplifier, comparator and DAC runs, and its delay against the whole channel at 0.8, 1 and 3 pe (section 5) |
| logic | the same fit, then the search logic's self-checking bench around it |
| reset | reset test of the search logic in Icarus (once) |
| flow | stock OpenROAD flow of the search logic, slack at slow and fast with 5 % derate (once) |

The benches that simulate block schematics (op, stability and the block benches) take the core's
wire loads from `spice/wires`, which `make wires` writes from the extraction and `make test`
checks against it within 1 fF or 2 %. Nets inside a block's subcircuit carry no load there.

The planted faults are patches that the sign-off applies to a copy, as listed in the following
table.

| Fault | Change | Row that must fail |
|---|---|---|
| bias_mirror_slip | the vbp mirror's sink a tenth as wide | input_impedance |
| rth_length_slip | R_th ten times too long | trigger_typical |
| rth_width_slip | R_th in the narrow width | step_typical |
| half_step_swapped | the half step's switches swapped | pulse_threshold_10 |
| cmp_tail_halved | the comparator's tail with half its fingers, layout and netlist | pulse_threshold_10, a listed miss (design notes, 2.35) |
| decap_resistor_shorted | the analog decoupling's resistors shorted, layout and netlist | supply_impedance |
| rundown_not_held | jd_tot's run-down switch on while HIT is high | energy_monotonic |
| dac_reset_missing | the DAC code register left out of the reset | logic_reset |
| deep_nwell_dropped | the input devices' deep n-well dropped (jd_core configuration) | lvs |

Jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent
in transient. The channel bench injects seeded Gaussian noise at IN, sized so that PA carries the
rms noise that .noise gives there.

### 7.1 Crossings of the ranges

Outside CI the shortest benches also ran at the crossings that the ranges allow, with
`signoff sim tests/crossings/crossings.toml BENCH --corner C`, last on the tree of commit 4f72255,
whose circuits are those of f005e8c (only the neighbours bench's time steps differ). The trigger,
zin, startup, ground_step, package, supply, neighbours and large_signal benches simulate the
extracted core, and the stability and op benches the block schematics. Their results are listed
in the following table.

| Crossing | TRIG edges, 1 pe | Zin at 100 MHz | Phase margin, preamplifier and replica | Smallest headroom | Start-up settled | Supply current, EN low | Large signals: IN peak, misses, neighbour edges |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -10 C, low passives | 1 | 192.5 ohm | 83.3, 75.9 deg | 118.8 mV | yes | 0.22 uA | 1.379 V, 0, 0 |
| ff, 1.62 V, 85 C, low passives | 1 | 226.6 ohm | 83.9, 75.5 deg | 160.5 mV | yes | 0.72 uA | 1.158 V, 0, 0 |
| ff, 1.98 V, -10 C, high passives | 1 | 211.1 ohm | 83.2, 77.5 deg | 192.4 mV | yes | 0.15 uA | 1.207 V, 0, 0 |

The supply and neighbour figures at the same crossings are listed in the following table.

| Crossing | Timestamp move | Neighbour's edges and clamp onset | Peak impedance, VDD and VDDO | VSS bounce | Ground steps |
|---|---|---|---|---|---|
| ss, 1.62 V, -10 C, low passives | 2.14 ps | no miss, no false edge | 17.9, 24.6 ohm | 3.8 mV | no false edge, no miss |
| ff, 1.62 V, 85 C, low passives | 2.20 ps | no miss, no false edge | 17.8, 24.3 ohm | 4.5 mV | no false edge, no miss |
| ff, 1.98 V, -10 C, high passives | 4.84 ps | no miss, no false edge | 17.0, 20.6 ohm | 11.5 mV | no false edge, no miss |

The block benches blk_pa, blk_gs, blk_cmp, blk_dac and blk_bias ran there too and worked. The
gain-stage block bench sets its inputs from a diode above the real PA level, so its
follower-source margin reads 36 mV at the first crossing, where the whole channel (op) gives
121 mV. The leakage with EN low at ff, 1.62 V and 85 C, 6.81 uA before the comparator's header,
is now 0.72 uA. The jitter, channel and trim benches were not run at the crossings, and none
was rerun there after the threshold change of commit f9c1aa6 (threshold step, half step and
comparator), nor the threshold bench. The energy bench ran at the three crossings on the first
converter (commit 0c86a11) and every energy row held: linearity 0.75 to 1.35 %, 5000 pe width
564 to 715 ns, dead time 901 to 1043 ns and C_int's swing 0.60 to 0.78 V. It was not rerun
there on the converter of commit e7fc879.

## 8 Open items

Every row not yet met, and every part not yet built, is listed with its reason in
`signoff/pending`, which CI prints.

Two items of the sign-off stand open, so its verdict for the channel is SIGNOFF OPEN and not
SIGNOFF PASS. The smallest firing pulse at OFS 20 is 1.124 pe at ss_hot against the project's
row of at most 1.1 pe, out of reach after three recorded attempts (`doc/attempts/`), because the
step in pe rises with temperature (design notes, 1.21). The planted fault cmp_tail_halved is not
caught by any row that holds (design notes, 2.35).
