#!/usr/bin/env python3
# ==========================================================================================
# fit.py  model parameters from block runs, model against transistors
# ==========================================================================================
"""Fits the real-number channel model at one corner and compares its 1 pe delay.

Runs under signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER come from the environment. Prints figures as "name = number".
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDES_PE = [0.6, 0.8, 1.0, 2.0, 5.0, 10.0]
THRESHOLD_PE = 0.5
PULSE_TIME_NS = 20.0
SIGMA_NS = 0.4247
STEP_NS = 0.01
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class FitError(Exception):
    pass


# ---- parsing -------------------------------------------------------------------------------

def parse_figures(text, names):
    """Returns {name: float} for each name printed as 'name = number'; every name must appear."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{match.group(1)}: {match.group(2)!r} is not a number")
            if not math.isfinite(value):
                raise FitError(f"{match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError("not printed: " + ", ".join(missing))
    return found


def read_columns(path):
    """Reads ngspice wrdata output of one vector: time and value columns."""
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise FitError(f"{path}:{number}: expected two columns")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise FitError(f"{path}:{number}: not a number")
    if len(times) < 10:
        raise FitError(f"{path}: only {len(times)} points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FitError(f"{path}: time does not increase")
    return times, values


# ---- waveform figures ----------------------------------------------------------------------

def crossing(times, values, level, rising, start=0):
    """First time after index start where values cross level in the given direction."""
    for index in range(max(start, 1), len(values)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def pulse_shape(times, deviation):
    """Peak, 10-90 rise, 1/e decay and half-peak time of a positive pulse from zero."""
    peak_index = max(range(len(deviation)), key=deviation.__getitem__)
    peak = deviation[peak_index]
    if peak <= 0:
        raise FitError("the pulse never leaves its rest level")
    low = crossing(times, deviation, 0.1 * peak, rising=True)
    half = crossing(times, deviation, 0.5 * peak, rising=True)
    high = crossing(times, deviation, 0.9 * peak, rising=True)
    tail = crossing(times, deviation, peak / math.e, rising=False, start=peak_index)
    return peak, high - low, tail - times[peak_index], half


def model_pulse(tau_rise, tau_decay, step=STEP_NS, end=80.0):
    """The model's equations for 1 pe at time 0; returns times and the unscaled response."""
    times, response = [], []
    one = two = 0.0
    now = -5.0
    norm = 1.0 / (SIGMA_NS * math.sqrt(2.0 * math.pi))
    while now < end:
        current = norm * math.exp(-now * now / (2.0 * SIGMA_NS * SIGMA_NS))
        one += step * (current - one) / tau_rise
        two += step * (one - two / tau_decay)
        times.append(now)
        response.append(two)
        now += step
    return times, response


def fit_shape(half_ns, decay_ns):
    """Pole times whose model pulse reaches half its peak at half_ns after the pulse centre
    and decays to 1/e of it in decay_ns. The half-peak time, not the 10-90 rise, is matched,
    because the trigger delay at the 0.5 pe code follows it."""
    tau_rise, tau_decay = 0.5, decay_ns
    for _ in range(4):
        tau_decay = bisect(lambda tau: pulse_shape(*model_pulse(tau_rise, tau))[2] - decay_ns, 0.3, 60.0)
        tau_rise = bisect(lambda tau: pulse_shape(*model_pulse(tau, tau_decay))[3] - half_ns, 0.02, 5.0)
    return tau_rise, tau_decay


def bisect(function, low, high, steps=30):
    """Root of an increasing function between low and high."""
    if function(low) > 0 or function(high) < 0:
        raise FitError(f"no root between {low} and {high}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# ---- decks ---------------------------------------------------------------------------------

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

CHAIN_DECK = """model block run: the drawn core with REF from a source
.include {header}
.include {netlist}
.include {root}/benches/sipm.inc
.include {root}/spice/wires/jd_pad_wires.spice
.include {root}/spice/wires/jd_cmp_wires.spice

.param npe = 1
.param reference = 0.5

Vdd     vdd  0  {{vdd}}
Ven     en   0  {{vdd}}
Xiref   vdd  iref  jd_iref
Xbias   vdd  0  iref  en  vbp  vbpc  vbn  jd_bias
Xsipm   in   jd_sipm  npe={{npe}} t0={t0}n
Xcore   vdd  0  0  in  vdd  rep  ref  arm  hit  trig  vbp  vbpc  jd_core
Xwin    in   0  jd_pad_wires
Xwcmp   0    arm  hit  trig  jd_cmp_wires
Varm    arm  0  {{vdd}}
Ctrig   trig 0  50f

* REF as the DAC presents it: R_th and C_ref from a DC level
Vref    refsrc 0  {{reference}}
Rref    refsrc ref  9k
Cref    ref  0  2p
Vnref   nref 0  dc 0 ac 1
Rnref   nref 0  1k

.control
setplot const
let pa_rest = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let trip = 0
let c1_low = 0
let c1_high = 0
alterparam npe = 0
reset
op
let pa_rest = v(xcore.pa)
echo "pa_rest = $&pa_rest"

let low = pa_rest - 0.1
let high = pa_rest + 0.1
while step < 24
  let middle = 0.5*(low + high)
  alter vref dc = $&middle
  op
  if v(hit) > 0.5*v(vdd)
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = 0.5*(low + high)
echo "ref_trip = $&trip"

let middle = trip - 0.001
alter vref dc = $&middle
op
let c1_low = v(xcore.c1p) - v(xcore.c1n)
let middle = trip + 0.001
alter vref dc = $&middle
op
let c1_high = v(xcore.c1p) - v(xcore.c1n)
let stage_gain = abs(c1_high - c1_low)/0.002
echo "stage_gain = $&stage_gain"

alter vref dc = $&trip
op
noise v(xcore.c1p, xcore.c1n) vnref dec 20 10k 10G
let c1_noise = onoise_total
echo "c1_noise = $&c1_noise"
.endc

.control
alterparam npe = 1
reset
save v(xcore.pa) v(trig) v(vdd)
tran 5p 80n
wrdata {directory}/pa_1pe.txt v(xcore.pa)
.endc
"""

AMPLITUDE_BLOCK = """
.control
alterparam npe = {npe}
alterparam reference = {reference}
reset
save v(xcore.pa) v(trig) v(vdd)
tran 5p 60n
let half = 0.5*v(vdd)[0]
meas tran t_cross when v(xcore.pa)={level} fall=1
meas tran t_trig when v(trig)=$&half rise=1
meas tran t_recross when v(xcore.pa)={level} rise=1
meas tran t_release when v(trig)=$&half fall=1
let delay = (t_trig - t_cross)*1e9
let fall = (t_release - t_recross)*1e9
echo "delay_{index} = $&delay"
echo "fall_{index} = $&fall"
.endc
"""

CHANNEL_DECK = """model reference run: whole channel at the 0.5 pe code
.include {header}
.include {netlist}
.include {root}/benches/afe.inc
.include {root}/benches/code.inc
.include {root}/benches/search.inc

.param npe = 0
Ven     enin 0  {{vdd}}
Xsipm   in   jd_sipm  npe={{npe}} t0={t0}n
Itrip   0    in  dc 0

.control
setplot const
let trip_codes = vector(2)
let trip_codes[0] = baseline
let trip_codes[1] = baseline + 10
.endc

.include {root}/benches/trip.inc

.control
let trip_base = trip_mv[0]
let trip_offset = trip_mv[1]
echo "trip_base_mv = $&trip_base"
echo "trip_offset_mv = $&trip_offset"

let code_run = baseline + 10
alterparam code = $&code_run
alterparam npe = 1
reset
save v(trig) v(vdd)
tran 5p 60n
let half = 0.5*v(vdd)[0]
meas tran t_trig when v(trig)=$&half rise=1
let transistor_delay = (t_trig - {t0}n)*1e9
echo "transistor_delay_ns = $&transistor_delay"
.endc
"""


def run_ngspice(deck_text, name, directory):
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text + ".end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, capture_output=True, text=True)
    log = directory / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice {name} exited {result.returncode}; see {log}")
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "rror tolerance" not in line]
    if errors:
        raise FitError(f"ngspice {name}: {errors[0].strip()}; see {log}")
    return result.stdout


# ---- parameters ----------------------------------------------------------------------------

def params_text(corner, values):
    lines = [f"// generated by model/fit.py from the block runs at {corner}; do not edit"]
    for name, value in values:
        if isinstance(value, list):
            for index, item in enumerate(value):
                lines.append(f"channel.{name}[{index}] = {item:.6g};")
        else:
            lines.append(f"channel.{name} = {value:.6g};")
    return "\n".join(lines) + "\n"


def model_delay(directory, code):
    build = directory / "model"
    build.mkdir(exist_ok=True)
    shutil.copy(directory / "params.svh", build / "params.svh")
    binary = build / "tb_delay"
    compile_result = subprocess.run(
        ["iverilog", "-g2012", "-I", str(build), "-o", str(binary),
         str(ROOT / "model/tb_delay.sv"), str(ROOT / "model/jd_channel_model.sv")],
        capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise FitError("iverilog: " + compile_result.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary), f"+code={code}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError("vvp: " + result.stderr.strip())
    return parse_figures(result.stdout, ["model_delay_ns"])["model_delay_ns"]


def fit(directory, header, netlist, corner, vdd):
    (directory / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    common = {"header": header, "netlist": netlist, "root": ROOT, "t0": PULSE_TIME_NS,
              "directory": directory}

    # ---- preamplifier shape and comparator balance ----
    chain = run_ngspice(CHAIN_DECK.format(**common), "chain", directory)
    figures = parse_figures(chain, ["pa_rest", "ref_trip", "stage_gain", "c1_noise"])
    times, pa = read_columns(directory / "pa_1pe.txt")
    deviation = [1000.0 * (figures["pa_rest"] - value) for value in pa]
    times_ns = [1e9 * value - PULSE_TIME_NS for value in times]
    pe_mv, rise_ns, decay_ns, half_ns = pulse_shape(times_ns, deviation)
    tau_rise, tau_decay = fit_shape(half_ns, decay_ns)
    noise_mv = 1000.0 * figures["c1_noise"] / figures["stage_gain"]

    # ---- comparator delay against overdrive ----
    threshold_mv = THRESHOLD_PE * pe_mv
    level = figures["pa_rest"] - threshold_mv / 1000.0
    reference = figures["ref_trip"] - threshold_mv / 1000.0
    blocks = "".join(AMPLITUDE_BLOCK.format(npe=npe, reference=reference, level=level, index=index)
                     for index, npe in enumerate(AMPLITUDES_PE))
    sweep = run_ngspice(CHAIN_DECK.format(**common).split(".control")[0] + blocks, "sweep", directory)
    names = [f"delay_{index}" for index in range(len(AMPLITUDES_PE))]
    names += [f"fall_{index}" for index in range(len(AMPLITUDES_PE))]
    delays = parse_figures(sweep, names)
    overdrive = [(npe - THRESHOLD_PE) * pe_mv for npe in AMPLITUDES_PE]
    delay_table = [delays[f"delay_{index}"] for index in range(len(AMPLITUDES_PE))]
    fall_delay = sum(delays[f"fall_{index}"] for index in range(len(AMPLITUDES_PE))) / len(AMPLITUDES_PE)

    # ---- threshold step and balance in the whole channel, and the transistor delay ----
    channel = run_ngspice(CHANNEL_DECK.format(**common), "channel", directory)
    channel_figures = parse_figures(channel, ["baseline_code", "trip_base_mv", "trip_offset_mv",
                                              "transistor_delay_ns"])
    baseline = int(round(channel_figures["baseline_code"]))
    lsb_mv = (channel_figures["trip_offset_mv"] - channel_figures["trip_base_mv"]) / 10.0
    if lsb_mv <= 0:
        raise FitError(f"threshold step {lsb_mv} mV is not positive")
    balance_code = baseline - channel_figures["trip_base_mv"] / lsb_mv

    values = [("pe_mv", pe_mv), ("tau_rise_ns", tau_rise), ("tau_decay_ns", tau_decay),
              ("lsb_mv", lsb_mv), ("balance_code", balance_code), ("noise_mv", noise_mv),
              ("noise_tau_ns", tau_rise), ("od_mv", overdrive), ("delay_ns", delay_table),
              ("fall_delay_ns", fall_delay)]
    (directory / "params.svh").write_text(params_text(corner, values))

    model = model_delay(directory, baseline + 10)
    transistor = channel_figures["transistor_delay_ns"]
    report = {
        "pe_mv": pe_mv, "pa_rise_ns": rise_ns, "pa_decay_ns": decay_ns, "pa_half_ns": half_ns,
        "tau_rise_ns": tau_rise,
        "tau_decay_ns": tau_decay, "lsb_mv": lsb_mv, "balance_code": balance_code,
        "noise_mv": noise_mv, "delay_0p1pe_ns": delay_table[0], "delay_9p5pe_ns": delay_table[-1],
        "baseline_code": baseline, "transistor_delay_ns": transistor, "model_delay_ns": model,
        "delay_error_ps": 1000.0 * abs(model - transistor),
    }
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--save", type=Path, help="also copy params.svh to this folder as CORNER.svh")
    args = parser.parse_args(argv)
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        report = fit(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     corner, float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        print(f"fit: {error} is not set", file=sys.stderr)
        return 1
    except (OSError, FitError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    if args.save:
        args.save.mkdir(parents=True, exist_ok=True)
        shutil.copy(directory / "params.svh", args.save / f"{corner}.svh")
    return 0


if __name__ == "__main__":
    sys.exit(main())
