# jackdaw-edge SiPM timing channel

## 1 Description

jackdaw-edge turns a single-photoelectron current pulse from a silicon photomultiplier into one
1.8 V CMOS edge, fired on the pulse's leading edge. It is one channel of a time-of-flight PET
detector chip in SKY130 (sky130A, 1.8 V devices only) and works from 1.62 V to 1.98 V and from
-10 C to 85 C. A 6-bit threshold DAC of its own and a baseline search after reset remove the
channel's offset, so the threshold can be set in steps of 0.05 pe from the channel's own
baseline.

Every figure in this datasheet is marked with the netlist it comes from. The core (preamplifier,
replica, gain stage and comparator) is drawn, and every bench that includes it simulates its
extracted netlist with wiring capacitance. The DAC and the bias block are not drawn and are
simulated as schematics with estimated wire loads, and the figures of the real-number model are
marked as such.

## 2 Pins

The channel's pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V; VSS carries every transient current |
| VSSIN | ground | input ground, bonded beside the sensor's return; carries only the steady current of the preamplifier and the replica (about 0.5 mA), shared with no other channel |
| IN | analog in | SiPM anode, 30 pF sensor, current into the pin |
| IREF | analog in | 10 uA reference current into the pin |
| CLK | in | 50 MHz calibration clock |
| EN | in | enable; low powers the channel down and holds the logic in reset |
| OFS[4:0] | in | threshold above the baseline, in steps of 0.05 pe |
| TRIG | out | trigger edge, armed once the search is done |
| CAL_DONE | out | the search has finished and the channel is armed |
| THR[5:0] | out | applied DAC code, the baseline code plus OFS |

## 3 Operation

### 3.1 Signal path

The preamplifier (jd_pa) is a shunt-feedback common-source stage with an nfet_01v8_lvt input at
0.38 mA (blk_pa, tt, schematic), a cascoded pfet_01v8 load and a 3.3 kohm res_high_po feedback resistor. Its input
impedance follows 1/gm of the input device, and its output PA falls by about 68 mV for one pe at
tt (blk_pa and channel, tt, schematic). The replica (jd_parep) is the same circuit at a quarter of the size with a 4 pF MIM capacitor
on its input and no sensor, and its output REP tracks the DC level of PA.

The input devices of the preamplifier and the replica sit in isolated p-wells, and they, C_rep
and the DAC's C_ref return to VSSIN rather than VSS. The sensor holds IN at its own ground for
the length of a pulse, so PA, REP and REF must follow that ground, and a step of VSS against it
then reaches the gain stage only as common mode.

The DAC (jd_dac) steers 63 unit sinks of 0.4 uA between REP and REF, and a 16-unit source feeds
REF, so REF = REP - (code - 16) LSB through R_th of about 8.8 kohm, with an LSB of 3.53 mV at tt
(model bench, tt, lsb_mv). The replica always carries
47 units. REF is filtered by a 2 pF MIM capacitor.

The gain stage (jd_gs) lifts PA and REF through PMOS source followers into an NMOS pair with poly
loads and a gain of about 4 (blk_gs, tt, schematic). The comparator (jd_cmp) has a low-gain NMOS first stage with PMOS
diode loads (the nodes c1p and c1n), a mirrored second stage and an inverter buffer. HIT is its
ungated full-swing output and TRIG is HIT gated by ARM. The bias block (jd_bias) derives every
current from IREF and cuts its outputs while EN is low, with the IREF diode still conducting.
While EN is low the comparator's output is pulled to VSS, so HIT and TRIG rest low and the macro
draws 0.53 to 1.42 uA (startup, every corner, extracted core).

### 3.2 Threshold and trim

After EN rises the search logic (jd_search) finds the first code at which HIT stays low, the
baseline code b, and applies b + OFS. The LSB is 0.05 of the noise-free 1 pe peak at PA at tt.
Because the LSB follows IREF and R_th while the pe follows Rf and the input device's gm, one step
in the corner's own pe falls slightly in the cold and rises in the heat. At ss_cold it is 0.048 to
0.052 pe over 200 mismatch samples, and offsets 0, 10, 20 and 31 land within -0.048 to +0.078 pe
of their targets (trim, ss_cold, schematic, sign-off run of commit 1455485).

### 3.3 Search timing

The search runs on CLK after EN rises. Its steps are listed in the following table.

| Step | Cycles | Action |
|---|---|---|
| Reset release | 2 | EN through a two-flop synchroniser |
| Settle | 64 | bias, replica and REF settle at code 16 |
| Bit k, for k = 4 down to 0 | 8 + 16 | trial code, wait 8 cycles, count the synchronised HIT over 16 cycles, keep bit k on 8 or more |
| Apply | 1 | code = min(result + 1 + OFS, 63) |
| Arm | 16 | REF settles on the final code, then CAL_DONE rises |

The search takes 205 cycles (4.1 us) from EN.

## 4 Characteristics

The figures below are those of the sign-off run in CI of commit 1455485 on a clean clone, one
column for each corner. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -10 C, high resistors and capacitors), ss_hot (ss,
1.62 V, 85 C, high) and ff_cold (ff, 1.98 V, -10 C, low). The bench of each figure is named in
section 7.

signoff marks a figure as schematic wherever any block of its bench is simulated from its
schematic, and the DAC and the bias block are not drawn, so the Netlist column reads schematic
throughout. Every row whose bench includes the macro simulates the drawn core's extraction:
jitter, rise_time and input_impedance (the rows the specification names as extracted), the
channel, trigger, power, walk, startup, power-down, ground-step, package and model rows. The
headroom and trim rows come from block schematics at DC, and the stability rows open the loops
of the preamplifier and replica schematics.

<!-- results table: generated by scripts/results_table.py, do not edit -->
The table below lists every row measured by `signoff run signoff/jackdaw.toml` (verdict PASS), one column for each corner, with the netlist that each figure comes from.

| Row | Unit | tt | ss_cold | ss_hot | ff_cold | Other | Netlist |
|---|---|---|---|---|---|---|---|
| fires_0p8pe |  | 10 | 10 | 10 | 10 |  | schematic |
| flow_hold_slack | ns | 0.0709 |  |  |  |  | configured |
| flow_setup_slack | ns | 13.01 |  |  |  |  | configured |
| flow_violations |  | 0 |  |  |  |  | configured |
| ground_step_0p25pe |  | 0 | 0 | 0 | 0 |  | schematic |
| ground_step_0p8pe |  | 0 | 0 | 0 | 0 |  | schematic |
| ground_step_quiet |  | 0 | 0 | 0 | 0 |  | schematic |
| headroom | mV | 185.3 | 118.8 | 182.7 | 192.4 |  | schematic |
| input_impedance | ohm | 213.9 | 215.9 | 255.1 | 187.1 |  | schematic |
| jitter | ps | 17.18 | 15.22 | 22.49 | 15.22 |  | schematic |
| jitter_stretch | ps | 17.18 | 15.22 | 22.49 | 15.22 |  | schematic |
| logic_bench |  | 0 |  |  |  |  | configured |
| logic_reset |  | 0 |  |  |  |  | configured |
| model_agreement | ps | 14.03 | 9.74 | 22.79 | 19.62 |  | schematic |
| offset_before_trim | pe |  |  |  |  | ss_cold, 3sigma of 200 samples -0.3354 to 0.3176 | schematic |
| package_10pe |  | 1 | 1 | 1 | 1 |  | schematic |
| package_1pe |  | 1 | 1 | 1 | 1 |  | schematic |
| package_3pe |  | 1 | 1 | 1 | 1 |  | schematic |
| package_quiet |  | 0 | 0 | 0 | 0 |  | schematic |
| power | mW | 2.593 |  |  |  |  | schematic |
| powerdown_current | uA | 0.926 | 0.529 | 1.416 | 1.012 |  | schematic |
| powerdown_hit | V | 3.305e-07 to 3.305e-07 | 1.784e-09 to 1.784e-09 | 1.085e-06 to 1.085e-06 | 5.439e-07 to 5.439e-07 |  | schematic |
| quiet_0p25pe |  | 0 | 0 | 0 | 0 |  | schematic |
| rise_time | ns | 1.575 | 1.636 | 1.747 | 1.438 |  | schematic |
| search_completes |  | 1 | 1 | 1 | 1 |  | schematic |
| stability_preamp | deg | 83.24 | 82.65 | 82.9 | 83.78 |  | schematic |
| stability_replica | deg | 76.28 | 77.5 | 76.86 | 75.84 |  | schematic |
| startup |  | 1 | 1 | 1 | 1 |  | schematic |
| trigger_typical |  | 1 |  |  |  |  | schematic |
| trim_yield |  |  |  |  |  | ss_cold, mean of 200 samples 1 | schematic |
| walk_stretch | ns | 1.242 | 1.312 | 1.541 | 1.129 |  | schematic |
<!-- end of results table -->

## 5 Behavioural model

`model/jd_channel_model.sv` is a real-number SystemVerilog model of the analog channel. It
injects Gaussian current pulses of 1 ns FWHM, passes them through an amplifier pole and the
input node's decay, scaled to the 1 pe peak at PA, adds first-order Gaussian noise of the rms
referred to PA, and fires HIT when PA falls below the threshold (code - balance code) LSB, after
a comparator delay that is interpolated against the overdrive. `model/fit.py` takes every
parameter from runs at the same corner: the drawn core's pulse at PA, balance, noise and delay
against overdrive with REF from a source, and the whole channel's step and balance at DC. The
model's 1 pe trigger delay against the transistors is the model_agreement row of section 4
(extracted core). The parameters in `model/params/` were generated by `make model-params` before
the core was drawn, and the logic bench still runs around them.

`make model-records` runs the model's noisy S-curve, a pulse-height sweep and a jitter histogram
at every corner, records too long for CI. At tt (`make model-records`, tt only, parameters fitted
on the schematic before the core was drawn) the histogram of 1000 pulses of 1 pe
gave 17.2 ps rms around a mean delay of 1.12 ns, against 17.1 ps from the transistor estimate of
the jitter bench. The S-curve moves from all hits to none between codes 15 and 17, with 17 % of
hits at code 16, and the pulse-height sweep at code 26 fires on 7 % of 0.50 pe pulses and on every
pulse of 0.55 pe and above.

## 6 Layout

The core (jd_pa, jd_parep, jd_gs and jd_cmp) is drawn by `layout/jd_core.py` with klayout.db
from the PDK's layers, and `make layout` writes `build/gds/jd_core.gds`. Devices are drawn as
fingers with a dummy at each end of every row, and every current mirror uses fingers of its
reference's width. The gain stage's pair and followers, and the comparator's first-stage pair,
diode loads and second-stage pair, are placed as mirrored ABBA rows. The input devices sit in an
isolated p-well in deep n-well, tapped only to VSSIN, and every block has its own guard ring. The
capacitors are MIM and sit over the devices. The picture below is made from the GDS by
`make layout-picture` (`scripts/layout_png.py`).

![jd_core layout](jd_core_layout.png)

The figures of the drawn core are listed in the following table. The area is from `signoff run
signoff/jd_core.toml`, and the capacitances were summed from its extraction (`make pex`), each
counting every capacitor on the net.

| Figure | Value |
|---|---|
| Size | 213.4 um x 95.9 um |
| Area | 20466 um2 |
| DRC (KLayout deck and Magic), LVS | clean |
| PA | 139.0 fF, 58.5 fF of it to the supplies |
| c1p, c1n | 34.4 fF, 33.7 fF |
| gp, gn | 38.7 fF, 35.8 fF |

PA carries most of its wiring inside the preamplifier, against the cascode node and VSSIN. The
extracted comparator is slower than its schematic, so the 1 pe trigger delay at tt is 1.92 ns
extracted against 1.14 ns schematic (trigger, tt), which moves no row beyond its limit.

## 7 Verification

The benches are listed in the following table. Each runs at the four corners unless noted.

| Bench | What it measures |
|---|---|
| trigger | one pe at the 0.5 pe code, TRIG edges (tt) |
| zin | input impedance at 100 MHz at IN of the whole macro, with the sensor attached |
| rise | 10-90 % rise of the gain-stage output for one pe |
| jitter | .noise at c1p-c1n (10 kHz to 10 GHz) at the baseline code over the slope at the 0.5 pe crossing |
| stability | loop gain of the preamplifier and the replica by the Tian probe, with the real loads |
| startup | supply ramp with EN low, then EN, every bias and signal node settled 1.32 us after EN; HIT, TRIG and the supply current with EN low |
| power | mean supply current over a quiet transient (tt) |
| walk | trigger time at 1 pe and 10 pe |
| channel | the whole channel with the search logic in ngspice d_cosim, 10 pulses of 0.25 pe and 10 of 0.8 pe |
| trim | DC search and trip points at offsets 0, 10, 20 and 31, 200 mismatch samples (ss_cold) |
| op | margin above V_dsat of every current source, cascode, input device and pair, REF at codes 0 and 63 (block schematics) |
| ground_step | VSS stepped by +-2, +-5 and +-10 mV against the sensor's ground at the 0.5 pe code, then 0.25 pe and 0.8 pe pulses 2 and 5 ns after each 10 mV step |
| package | 1 nH and 0.2 ohm on VDD, VSS and VSSIN, pulses of 1, 3 and 10 pe and 1 us without a pulse |
| core | the drawn core alone, PA against REP at rest (signoff/jd_core.toml, with the core's DRC and LVS) |
| model | model fit from block runs and its 1 pe delay against the transistors |
| logic | search logic around the model at every corner's parameters (once) |
| reset | reset test of the search logic in Icarus (once) |
| flow | stock OpenROAD flow of the search logic, slack at slow and fast with 5 % derate (once) |

Jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent
in transient. The channel bench injects seeded Gaussian noise at IN, sized so that PA carries the
rms noise that .noise gives there.

### 7.1 Crossings of the ranges

Outside CI the shortest benches also ran at the crossings that the ranges allow, with
`signoff sim tests/crossings/crossings.toml BENCH --corner C`, after the input ground, the
drawn core and the bias change. The trigger, zin and startup benches simulate the extracted core,
and the stability and op benches the block schematics. Their results are listed in the following
table.

| Crossing | TRIG edges, 1 pe | Zin at 100 MHz | Phase margin, preamplifier and replica | Smallest headroom | Start-up settled | Supply current, EN low |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -10 C, low passives | 1 | 191.4 ohm | 83.4, 75.9 deg | 118.8 mV (vbpc sink) | yes | 0.53 uA |
| ff, 1.62 V, 85 C, low passives | 1 | 225.4 ohm | 83.9, 75.5 deg | 160.4 mV (gain-stage tail) | yes | 6.81 uA |
| ff, 1.98 V, -10 C, high passives | 1 | 209.9 ohm | 83.3, 77.5 deg | 192.4 mV (replica return source) | yes | 1.01 uA |

The block benches blk_pa, blk_gs, blk_cmp and blk_dac ran there too and worked. The gain-stage
block bench sets its inputs from a diode above the real PA level, so its follower-source margin
reads 36 mV at the first crossing, where the whole channel (op) gives 121 mV. With EN low the
macro's leakage at ff, 1.62 V and 85 C is 6.81 uA, above the 5 uA of the powerdown_current row,
which is listed as open. The jitter, channel, trim, ground-step and package benches were not run
at the crossings.

## 8 Open items

Every row not yet met, and every part not yet built, is listed with its reason in
`signoff/pending`, which CI prints.
