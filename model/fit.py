#!/usr/bin/env python3
# ==========================================================================================
# fit.py  model parameters from block runs, model against transistors
# ==========================================================================================
"""Fits the real-number channel model at one corner from block runs.

Runs under signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER come from the environment. Prints figures as "name = number". With --logic
it runs the search logic's bench around the fitted corner instead of the comparison, and
leaves out the energy converter's runs, which that bench does not use.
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
OVERDRIVES = 6
SIZES_PE = [0.8, 1.0, 2.0, 3.0, 5.0, 10.0]
SLOW_PE = 30.0
CLAMPED_PE = 100.0
THRESHOLD_PE = 0.5
OFFSET_CODES = 10
SEARCH_CODE = 16
PULSE_TIME_NS = 20.0
SIGMA_NS = 0.4247
STEP_NS = 0.01
SHARE_PE = [200, 300, 500, 700, 1000, 1500, 2000, 3000, 4000, 5000]
TOT_RUNS = 10
TOT_POINTS = 8
ENERGY_PE = 2000
SAME_HIT_NS = 5.0
PEDESTAL_SPAN_NS = 50.0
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


def printed_figures(text, names):
    """Returns {key: float} for each of names {key: name} that is printed; one that is not
    printed is left out, and one printed as no number fails."""
    printed = {match.group(1) for match in map(FIGURE.match, text.splitlines()) if match}
    chosen = {key: name for key, name in names.items() if name in printed}
    values = parse_figures(text, list(chosen.values()))
    return {key: values[name] for key, name in chosen.items()}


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


def model_pulse(tau_rise, tau_decay, step=STEP_NS, end=80.0, npe=1.0, scale=1.0,
                swing=math.inf, tau_slow=None, clamp=math.inf, event=None):
    """The model's equations for npe at time 0; returns times, the input node's level and
    PA's drop. The drop stops at swing, beyond which the level decays with tau_slow, because
    the feedback no longer follows the input; the level itself stops at clamp. event is None
    for a 1 ns pulse centred at 0, or (rise, decay) of a scintillation event starting at 0."""
    times, response, drop = [], [], []
    one = level = 0.0
    now = -5.0
    norm = npe / (SIGMA_NS * math.sqrt(2.0 * math.pi))
    while now < end:
        if event is None:
            current = norm * math.exp(-now * now / (2.0 * SIGMA_NS * SIGMA_NS))
        elif now > 0.0:
            rise, decay = event
            current = npe * (math.exp(-now / decay) - math.exp(-now / rise)) / (decay - rise)
        else:
            current = 0.0
        one += step * (current - one) / tau_rise
        if level > swing:
            leak = swing / tau_decay + (level - swing) / tau_slow
        else:
            leak = level / tau_decay
        level = min(level + step * (scale * one - leak), clamp)
        times.append(now)
        response.append(level)
        drop.append(min(level, swing))
        now += step
    return times, response, drop


def fit_shape(half_ns, decay_ns):
    """Pole times whose model pulse reaches half its peak at half_ns after the pulse centre
    and decays to 1/e of it in decay_ns. The half-peak time, not the 10-90 rise, is matched,
    because the trigger delay at the 0.5 pe code follows it."""
    tau_rise, tau_decay = 0.5, decay_ns
    for _ in range(4):
        tau_decay = bisect(lambda tau: pulse_shape(*model_pulse(tau_rise, tau)[:2])[2] - decay_ns, 0.3, 60.0)
        tau_rise = bisect(lambda tau: pulse_shape(*model_pulse(tau, tau_decay)[:2])[3] - half_ns, 0.02, 5.0)
    return tau_rise, tau_decay


def time_below(times, drop, level):
    """Time from the first rise of drop through level to its fall back through it."""
    start = crossing(times, drop, level, rising=True)
    index = next(index for index, time in enumerate(times) if time >= start)
    return crossing(times, drop, level, rising=False, start=index) - start


def fit_recovery(tau_rise, tau_decay, pe_mv, swing_mv, slow, clamped, rounds=4):
    """Slow time constant and clamp level with which the model stays below the 0.5 pe level
    for as long as the preamplifier did after two large pulses, each (npe, time below in
    ns). The smaller pulse, which the IN clamp barely touches, sets the slow time constant
    and the larger one the clamp, a few rounds in turn, since each bears a little on the
    other. A time that the model cannot reach takes the end of the range nearest to it, and
    the model's own two times are returned beside the two values, so that the miss shows."""
    scale = unit_scale(tau_rise, tau_decay, pe_mv)
    level = THRESHOLD_PE * pe_mv

    def below(npe, tau_slow, clamp):
        times, _, drop = model_pulse(tau_rise, tau_decay, step=0.02, end=600.0, npe=npe, scale=scale,
                                     swing=swing_mv, tau_slow=tau_slow, clamp=clamp)
        return time_below(times, drop, level)

    tau_slow, clamp = 10.0 * tau_decay, clamped[0] * pe_mv
    for _ in range(rounds):
        tau_slow = solve(lambda tau: below(slow[0], tau, clamp) - slow[1], tau_decay, 100.0 * tau_decay)
        clamp = solve(lambda top: below(clamped[0], tau_slow, top) - clamped[1], swing_mv, clamped[0] * pe_mv)
    return tau_slow, clamp, below(slow[0], tau_slow, clamp), below(clamped[0], tau_slow, clamp)


def solve(function, low, high):
    """Root of an increasing function between low and high, or the end nearest to it."""
    if function(low) >= 0:
        return low
    if function(high) <= 0:
        return high
    return bisect(function, low, high, steps=20)


def unit_scale(tau_rise, tau_decay, pe_mv):
    """Scale that gives the model's 1 pe response a peak of pe_mv."""
    return pe_mv / max(model_pulse(tau_rise, tau_decay)[1])


def balance_and_step(codes, ref_mv, trip_mv, span=(-6, 16)):
    """Code where REF meets the comparator's trip, and the threshold step per code.

    ref_mv is REF minus PA at rest at each code, trip_mv the same difference at which the
    comparator trips. REF falls as the code rises, so the step is the negated slope of a
    straight line through the codes within span of the balance."""
    if len(codes) != len(ref_mv) or len(codes) < 3:
        raise FitError("too few DAC codes")
    pairs = sorted(zip(codes, ref_mv))
    balance = None
    for (code_low, ref_low), (code_high, ref_high) in zip(pairs, pairs[1:]):
        if ref_low >= trip_mv > ref_high:
            balance = code_low + (ref_low - trip_mv) / (ref_low - ref_high) * (code_high - code_low)
            break
    if balance is None:
        raise FitError(f"REF never meets the trip at {trip_mv:.2f} mV over codes {pairs[0][0]} to {pairs[-1][0]}")
    chosen = [(code, ref) for code, ref in pairs if balance + span[0] <= code <= balance + span[1]]
    if len(chosen) < 3:
        raise FitError("too few DAC codes about the balance")
    mean_code = sum(code for code, _ in chosen) / len(chosen)
    mean_ref = sum(ref for _, ref in chosen) / len(chosen)
    slope = (sum((code - mean_code) * (ref - mean_ref) for code, ref in chosen)
             / sum((code - mean_code) ** 2 for code, _ in chosen))
    if slope >= 0:
        raise FitError(f"REF rises with the code ({slope:.3f} mV a code)")
    return balance, -slope


def search_step(armed_mv, searching_mv, lsb_mv):
    """The threshold's rise while ARM is low, in codes, from REF minus PA at one code armed
    and searching. The DAC's half unit sinks from REF only while ARM is low, so REF is lower
    then and the step lies between 0 and 1 code."""
    if lsb_mv <= 0:
        raise FitError(f"threshold step of {lsb_mv:.3f} mV a code")
    step = (armed_mv - searching_mv) / lsb_mv
    if not 0.0 < step < 1.0:
        raise FitError(f"REF moves by {step:.2f} codes when ARM rises, not by 0 to 1")
    return step


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line through the points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError("a line needs two points or more")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("the points of a line share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def largest_departure(xs, ys, slope, intercept):
    """Largest distance of the points from the line, in the units of ys."""
    return max(abs(y - slope * x - intercept) for x, y in zip(xs, ys))


def share_table(copy_pc):
    """The share run's copy charge in pC at each size of SHARE_PE, which must rise with the
    size; returns the two columns of the model's table."""
    if len(copy_pc) != len(SHARE_PE):
        raise FitError(f"{len(copy_pc)} copy charges for {len(SHARE_PE)} event sizes")
    if any(later <= earlier for earlier, later in zip(copy_pc, copy_pc[1:])):
        raise FitError("the copy charge does not rise with the event: "
                       + ", ".join(f"{size} pe {charge:.3f} pC" for size, charge in zip(SHARE_PE, copy_pc)))
    if copy_pc[0] < 0:
        raise FitError(f"negative copy charge at {SHARE_PE[0]} pe: {copy_pc[0]:.4f} pC")
    return [float(size) for size in SHARE_PE], list(copy_pc)


def conversion_table(runs):
    """The conversion run's (charge pC, HIT ns, width ns) as the model's table: the width
    added per ns of HIT, the HIT length of the charged runs (the reference), and the
    charges and widths at that length. The first point is the pedestal, from the line
    through the runs with no charge.

    Those runs are taken at several HIT lengths because the mirror's standing remainder
    integrates while HIT is high, about 0.07 ns of width per ns of HIT."""
    pedestals = [(hit, width) for charge, hit, width in runs if charge == 0]
    charged = sorted((charge, hit, width) for charge, hit, width in runs if charge != 0)
    lengths = [hit for hit, _ in pedestals]
    if len(pedestals) < 2 or max(lengths) - min(lengths) < PEDESTAL_SPAN_NS:
        raise FitError(f"the pedestal needs runs at two HIT lengths or more, {PEDESTAL_SPAN_NS:g} ns apart")
    if len(charged) < 2:
        raise FitError("the conversion needs two charged runs or more")
    if charged[0][0] < 0:
        raise FitError(f"negative charge {charged[0][0]:g} pC")
    slope, intercept = line_fit(*zip(*pedestals))
    reference = sum(hit for _, hit, _ in charged) / len(charged)
    if any(abs(hit - reference) > SAME_HIT_NS for _, hit, _ in charged):
        raise FitError("the charged runs do not share one HIT length")
    charges = [0.0] + [charge for charge, _, _ in charged]
    widths = [intercept + slope * reference] + [width + slope * (reference - hit) for _, hit, width in charged]
    if any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise FitError("ETOT width does not rise with the charge: "
                       + ", ".join(f"{charge:g} pC {width:.1f} ns" for charge, width in zip(charges, widths)))
    return slope, reference, charges, widths


def percent_error(model, transistor):
    """Model's departure from the transistors in percent of the latter."""
    if transistor <= 0:
        raise FitError(f"transistor figure of {transistor:g}")
    return 100.0 * abs(model - transistor) / transistor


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


def replay_text(times_ns, drop_mv, pe_mv):
    """replay.inc of the comparator run: the 1 pe drop at PA as a unit pulse on node shape,
    every 50 ps from 0 to 60 ns, and the 1 pe peak in volts."""
    lines = ["* replay.inc  generated by model/fit.py from the preamplifier run; do not edit",
             f".csparam pe_peak = {pe_mv / 1000.0:.6g}",
             "Vshape  shape  0  pwl("]
    index = 0
    for step in range(1201):
        now = 0.05 * step
        while index < len(times_ns) - 2 and times_ns[index + 1] < now:
            index += 1
        fraction = (now - times_ns[index]) / (times_ns[index + 1] - times_ns[index])
        fraction = min(max(fraction, 0.0), 1.0)
        value = (drop_mv[index] + fraction * (drop_mv[index + 1] - drop_mv[index])) / pe_mv
        lines.append(f"+ {now:.2f}n {value:.6g}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def prepare(directory, header, netlist):
    """The decks include header.spice and cells.spice from the run folder."""
    (directory / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        source = Path(source)
        if not source.is_file():
            raise FitError(f"{source} does not exist")
        target = directory / name
        if source.resolve() != target.resolve():
            shutil.copy(source, target)


def run_deck(name, directory, may_fail=None):
    """Copies benches/NAME.sp into the run folder and runs it there. An error line that
    matches may_fail is a measure that the deck expects to fail and checks itself."""
    shutil.copy(ROOT / "benches" / f"{name}.sp", directory / f"{name}.sp")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True)
    log = directory / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice {name} exited {result.returncode}; see {log}")
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "rror tolerance" not in line
              and not (may_fail and re.search(may_fail, line))]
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


def compile_model(directory, bench):
    build = directory / "model"
    build.mkdir(exist_ok=True)
    shutil.copy(directory / "params.svh", build / "params.svh")
    binary = build / bench
    sources = [ROOT / f"model/{bench}.sv", ROOT / "model/jd_channel_model.sv"]
    if bench == "tb_logic":
        sources.append(ROOT / "rtl/jd_search.sv")
    result = subprocess.run(["iverilog", "-g2012", "-I", str(build), "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError("iverilog: " + result.stderr.strip())
    return binary


def run_model(binary, *arguments):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError("vvp: " + result.stderr.strip())
    return result.stdout


def model_delay(binary, code, npe):
    """The model's trigger delay, or None where it gives no TRIG edge."""
    text = run_model(binary, f"+code={code}", f"+npe={npe}")
    if "no trigger within" in text:
        return None
    return parse_figures(text, ["model_delay_ns"])["model_delay_ns"]


# ---- fit from the block runs -----------------------------------------------------------------

def fit(directory, corner, energy=True):
    """Writes params.svh from the preamplifier, comparator and DAC runs, and with energy from
    the share and conversion runs too; returns the report."""
    # preamplifier: pulse shape, gain, noise and swing
    preamp = parse_figures(run_deck("model_pa", directory), ["pa_rest", "rep_rest", "pa_noise"])
    times, pa = read_columns(directory / "pa_1pe.txt")
    times_ns = [1e9 * value - PULSE_TIME_NS for value in times]
    drop = [1000.0 * (preamp["pa_rest"] - value) for value in pa]
    (directory / "pa_pulse.txt").write_text(
        "".join(f"{time + PULSE_TIME_NS:.4f} {-value:.4f}\n" for time, value in zip(times_ns, drop)))
    pe_mv, rise_ns, decay_ns, half_ns = pulse_shape(times_ns, drop)
    tau_rise, tau_decay = fit_shape(half_ns, decay_ns)

    large = {}
    for size in (SLOW_PE, CLAMPED_PE):
        times, pa = read_columns(directory / f"pa_{size:g}pe.txt")
        large[size] = ([1e9 * value - PULSE_TIME_NS for value in times],
                       [1000.0 * (preamp["pa_rest"] - value) for value in pa])
    swing_mv = max(large[CLAMPED_PE][1])
    if swing_mv >= SLOW_PE * pe_mv:
        raise FitError(f"PA did not run out of swing at {SLOW_PE:g} pe")
    below = {size: time_below(*large[size], THRESHOLD_PE * pe_mv) for size in large}
    tau_slow, clamp_mv, model_slow, model_clamped = fit_recovery(
        tau_rise, tau_decay, pe_mv, swing_mv, (SLOW_PE, below[SLOW_PE]), (CLAMPED_PE, below[CLAMPED_PE]))

    # gain stage and comparator, driven on REF with the 1 pe shape
    (directory / "replay.inc").write_text(replay_text([time + PULSE_TIME_NS for time in times_ns], drop, pe_mv))
    names = ["pa_rest", "ref_trip", "stage_gain", "c1_noise"]
    names += [f"{kind}_{index}" for index in range(OVERDRIVES) for kind in ("od_mv", "delay", "fall")]
    comparator = parse_figures(run_deck("model_cmp", directory), names)
    overdrive = [comparator[f"od_mv_{index}"] for index in range(OVERDRIVES)]
    delay_table = [comparator[f"delay_{index}"] for index in range(OVERDRIVES)]
    fall_delay = sum(comparator[f"fall_{index}"] for index in range(OVERDRIVES)) / OVERDRIVES
    trip_mv = 1000.0 * (comparator["ref_trip"] - comparator["pa_rest"])

    # threshold DAC at DC
    codes = list(range(0, 41, 2))
    dac = parse_figures(run_deck("model_dac", directory),
                        [f"ref_mv_{code}" for code in codes] + [f"ref_mv_search_{SEARCH_CODE}"])
    balance_code, lsb_mv = balance_and_step(codes, [dac[f"ref_mv_{code}"] for code in codes], trip_mv)
    half_step = search_step(dac[f"ref_mv_{SEARCH_CODE}"], dac[f"ref_mv_search_{SEARCH_CODE}"], lsb_mv)

    noise_mv = 1000.0 * preamp["pa_noise"]
    converter, converter_report = fit_energy(directory) if energy else ([], {})
    values = [("pe_mv", pe_mv), ("tau_rise_ns", tau_rise), ("tau_decay_ns", tau_decay),
              ("swing_mv", swing_mv), ("tau_slow_ns", tau_slow), ("clamp_mv", clamp_mv),
              ("lsb_mv", lsb_mv), ("balance_code", balance_code), ("half_step", half_step),
              ("noise_mv", noise_mv), ("noise_tau_ns", tau_rise), ("od_mv", overdrive), ("delay_ns", delay_table),
              ("fall_delay_ns", fall_delay)]
    values += converter
    (directory / "params.svh").write_text(params_text(corner, values))

    report = {
        "pe_mv": pe_mv, "pa_rise_ns": rise_ns, "pa_decay_ns": decay_ns, "pa_half_ns": half_ns,
        "tau_rise_ns": tau_rise, "tau_decay_ns": tau_decay, "swing_mv": swing_mv,
        "below_30pe_ns": below[SLOW_PE], "model_below_30pe_ns": model_slow,
        "below_100pe_ns": below[CLAMPED_PE], "model_below_100pe_ns": model_clamped,
        "tau_slow_ns": tau_slow, "clamp_mv": clamp_mv,
        "lsb_mv": lsb_mv, "lsb_pe": lsb_mv / pe_mv, "balance_code": balance_code, "half_step": half_step,
        "noise_mv": noise_mv, "chain_noise_mv": 1000.0 * comparator["c1_noise"] / comparator["stage_gain"],
        "delay_od_low_ns": delay_table[0], "delay_od_high_ns": delay_table[-1],
    }
    report.update(converter_report)
    return report


def fit_energy(directory):
    """The energy converter's parameters from the share and conversion runs, and the
    figures of the report."""
    names = [f"copy_{size}pe_pc" for size in SHARE_PE]
    share = parse_figures(run_deck("model_share", directory), names)
    share_pe, share_pc = share_table([share[name] for name in names])

    names = [f"tot_{kind}_{index}" for index in range(TOT_RUNS) for kind in ("charge", "hit", "width", "delay")]
    tot = parse_figures(run_deck("model_tot", directory), names)
    runs = [(tot[f"tot_charge_{index}"], tot[f"tot_hit_{index}"], tot[f"tot_width_{index}"]) for index in range(TOT_RUNS)]
    hit_slope, reference, charges, widths = conversion_table(runs)
    if len(charges) != TOT_POINTS:
        raise FitError(f"{len(charges)} points in the conversion table, the model takes {TOT_POINTS}")
    delay = sum(tot[f"tot_delay_{index}"] for index in range(TOT_RUNS)) / TOT_RUNS

    # The model interpolates the table. The least-squares line is only reported, since its
    # gain is a mean over a gain that falls by about a sixth from 0 to 13 pC.
    gain, offset = line_fit(charges, widths)
    values = [("share_pe", share_pe), ("share_pc", share_pc), ("tot_charge_pc", charges),
              ("tot_width_ns", widths), ("tot_hit_ns", reference), ("hit_slope", hit_slope),
              ("etot_delay_ns", delay)]
    report = {
        f"copy_{ENERGY_PE}pe_pc": share[f"copy_{ENERGY_PE}pe_pc"], "etot_pedestal_ns": widths[0],
        "etot_hit_slope": hit_slope, "etot_delay_ns": delay, "etot_gain_ns_per_pc": gain,
        "etot_line_worst_ns": largest_departure(charges, widths, gain, offset),
    }
    return values, report


# ---- model against the transistors -----------------------------------------------------------

def compare(directory, report):
    """Runs the whole channel at the 0.5 pe code and the model at the same code."""
    # A size that gives no TRIG edge prints no delay, and its comparison is left out, so that
    # the fit's own figures are still judged.
    text = run_deck("model_channel", directory, may_fail=r"measure\s+t_trig\b.*out of interval")
    channel = parse_figures(text, ["baseline_code", "code_run"])
    fired = printed_figures(text, {size: f"transistor_delay_{index}" for index, size in enumerate(SIZES_PE)})
    code = int(round(channel["code_run"]))
    binary = compile_model(directory, "tb_delay")
    modelled = {size: model_delay(binary, code, size) for size in SIZES_PE}
    rows = [(size, fired[size], modelled[size]) for size in SIZES_PE
            if size in fired and modelled[size] is not None]
    (directory / "delay_curve.txt").write_text(
        "".join(f"{size:g} {transistor:.5f} {model:.5f}\n" for size, transistor, model in rows))

    report = dict(report)
    report["transistor_misses"] = len(SIZES_PE) - len(fired)
    report["model_misses"] = sum(1 for value in modelled.values() if value is None)
    report["baseline_code"] = channel["baseline_code"]
    report["model_baseline_code"] = math.ceil(report["balance_code"] - report["half_step"])
    for size, transistor, model in rows:
        if size == 1.0:
            suffix = ""
        elif size in (0.8, 3.0):
            suffix = "_" + f"{size:g}".replace(".", "p") + "pe"
        else:
            continue
        report[f"transistor_delay{suffix}_ns"] = transistor
        report[f"model_delay{suffix}_ns"] = model
        report[f"delay_error{suffix}_ps"] = 1000.0 * abs(model - transistor)

    # ETOT at 2000 pe, whole channel against the model at the same code
    energy = parse_figures(run_deck("model_energy", directory),
                           ["code_run", f"etot_width_{ENERGY_PE}pe_ns", f"etot_start_{ENERGY_PE}pe_ns"])
    text = run_model(binary, f"+code={int(round(energy['code_run']))}", f"+event={ENERGY_PE}")
    model = parse_figures(text, ["model_etot_ns", "model_etot_start_ns"])
    transistor = energy[f"etot_width_{ENERGY_PE}pe_ns"]
    report[f"transistor_etot_{ENERGY_PE}pe_ns"] = transistor
    report[f"model_etot_{ENERGY_PE}pe_ns"] = model["model_etot_ns"]
    report["etot_error_pct"] = percent_error(model["model_etot_ns"], transistor)
    report["transistor_etot_start_ns"] = energy[f"etot_start_{ENERGY_PE}pe_ns"]
    report["model_etot_start_ns"] = model["model_etot_start_ns"]
    return report


def logic(directory, corner):
    """The search logic's self-checking bench around this corner's fitted parameters."""
    binary = compile_model(directory, "tb_logic")
    text = run_model(binary, f"+corner={corner}")
    (directory / "logic.log").write_text(text)
    return {"failures": parse_figures(text, ["failures"])["failures"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--save", type=Path, help="also copy params.svh to this folder as CORNER.svh")
    parser.add_argument("--logic", action="store_true", help="run the search logic's bench, not the comparison")
    args = parser.parse_args(argv)
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        prepare(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        report = fit(directory, corner, energy=not args.logic)
        if args.logic:
            report.update(logic(directory, corner))
        else:
            report = compare(directory, report)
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
