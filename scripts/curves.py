#!/usr/bin/env python3
# ==========================================================================================
# curves.py  datasheet curves from sign-off runs
# ==========================================================================================
"""Draws the datasheet's curves from a sign-off run folder and the model records."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
RECORD_SERIES = ("scurve", "height", "bin", "etot", "energy")
RECORD_FIGURES = ("mean_delay_ns", "jitter_ps", "photopeak_etot_ns")
ETOT_WIDTH = re.compile(r"^etot_width_([0-9]+)pe_ns\s*=(.*)$")


class CurveError(Exception):
    pass


# ---- readers -----------------------------------------------------------------------------------
def read_columns(path, names):
    """Returns the rows of a whitespace table as tuples of floats, one per column name.

    The first line may be a header, which must then hold exactly these names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")
    rows = []
    header_allowed = True
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if header_allowed and not _numbers(words):
            if words != list(names):
                raise CurveError(f"{path}:{number}: header {' '.join(words)!r}, expected {' '.join(names)!r}")
            header_allowed = False
            continue
        header_allowed = False
        values = _numbers(words)
        if values is None or len(values) != len(names):
            raise CurveError(f"{path}:{number}: expected {len(names)} numbers ({' '.join(names)}), found {line.strip()!r}")
        rows.append(tuple(values))
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} data lines, a curve needs at least 2")
    return rows


def _numbers(words):
    try:
        values = [float(word) for word in words]
    except ValueError:
        return None
    return values if all(math.isfinite(value) for value in values) else None


def read_records(path):
    """Returns {series: [(x, y)], figure: value} from the model records of one corner."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")
    records = {series: [] for series in RECORD_SERIES}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if words[0] in RECORD_SERIES:
            values = _numbers(words[1:])
            if values is None or len(values) != 2:
                raise CurveError(f"{path}:{number}: expected '{words[0]} X Y', found {line.strip()!r}")
            records[words[0]].append(tuple(values))
        elif words[0] in RECORD_FIGURES:
            values = _numbers(words[2:]) if words[1:2] == ["="] else None
            if values is None or len(values) != 1:
                raise CurveError(f"{path}:{number}: expected '{words[0]} = X', found {line.strip()!r}")
            if words[0] in records:
                raise CurveError(f"{path}:{number}: {words[0]} printed twice")
            records[words[0]] = values[0]
    for series in RECORD_SERIES:
        if len(records[series]) < 2:
            raise CurveError(f"{path}: {len(records[series])} '{series}' lines, at least 2 needed")
    for name in RECORD_FIGURES:
        if name not in records:
            raise CurveError(f"{path}: no '{name} = X' line")
    if sum(count for _, count in records["bin"]) <= 0:
        raise CurveError(f"{path}: no pulse falls in the jitter histogram's bins")
    if sum(count for _, count in records["energy"]) <= 0:
        raise CurveError(f"{path}: no event falls in the energy spectrum's bins")
    return records


def read_etot_widths(path):
    """Returns [(pe, width_ns)], by size, from the ETOT widths in the energy bench's log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")
    widths = {}
    for number, line in enumerate(lines, start=1):
        match = ETOT_WIDTH.match(line.strip())
        if not match:
            continue
        values = _numbers(match.group(2).split())
        if values is None or len(values) != 1 or values[0] <= 0:
            raise CurveError(f"{path}:{number}: expected 'etot_width_NNNpe_ns = X', found {line.strip()!r}")
        size = int(match.group(1))
        if size in widths:
            raise CurveError(f"{path}:{number}: the width at {size} pe printed twice")
        widths[size] = values[0]
    if len(widths) < 2:
        raise CurveError(f"{path}: {len(widths)} ETOT widths, a curve needs at least 2")
    return sorted((float(size), width) for size, width in widths.items())


# ---- curves ------------------------------------------------------------------------------------
# name: (bench folder, file, columns), or with a fourth entry, the run folder of each corner
RUN_FILES = {
    "pa_pulse":    ("model",        "pa_pulse.txt",    ("time_ns", "pa_mv")),
    "zin":         ("zin",          "zin_curve.txt",   ("frequency_hz", "zin_ohm")),
    "loop_preamp": ("stability",    "loop_preamp.txt", ("frequency_hz", "gain_db", "phase_deg")),
    "delay":       ("model",        "delay_curve.txt", ("npe", "transistor_delay_ns", "model_delay_ns")),
    "recovery":    ("large_signal", "recovery.txt",    ("event_pe", "recovery_ns", "in_peak_v", "trig_width_ns")),
    "threshold":   ("threshold",    "threshold_curve.txt", ("offset", "dc_pe", "pulse_pe"), "{corner}_curve_1.0"),
}
CURVES = [*RUN_FILES, "etot", "records"]


def read_inputs(root, records_dir, names):
    """Reads every file that the chosen curves need, so that none is drawn from a partial set."""
    data = {}
    for name in names:
        if name == "records":
            data[name] = {corner: read_records(Path(records_dir) / f"{corner}.txt") for corner in CORNERS}
        elif name == "etot":
            # the energy bench's widths, and the model's from the records beside them
            data[name] = {corner: (read_etot_widths(Path(root) / "spec" / "energy" / corner / "run.log"),
                                   read_records(Path(records_dir) / f"{corner}.txt")["etot"])
                          for corner in CORNERS}
        else:
            bench, file, columns, *folder = RUN_FILES[name]
            folder = folder[0] if folder else "{corner}"
            data[name] = {corner: read_columns(Path(root) / "spec" / bench / folder.format(corner=corner) / file,
                                               columns)
                          for corner in CORNERS}
    return data


def column(rows, index):
    return [row[index] for row in rows]


def draw(data, out):
    # matplotlib is imported here alone, so the readers and their tests run in CI without it
    import io

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    def figure(rows=1):
        shape, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
        return shape, [axis for (axis,) in axes]

    # 64 colours keep each file near 15 kB, a quarter of the full-colour PNG
    def save(shape, name):
        shape.tight_layout()
        buffer = io.BytesIO()
        shape.savefig(buffer, format="png")
        pyplot.close(shape)
        buffer.seek(0)
        Image.open(buffer).convert("RGB").quantize(colors=64).save(out / f"{name}.png", optimize=True)

    out.mkdir(parents=True, exist_ok=True)
    written = []

    if "pa_pulse" in data:
        shape, (axis,) = figure()
        for corner, rows in data["pa_pulse"].items():
            axis.plot(column(rows, 0), column(rows, 1), color=COLOURS[corner], label=corner)
        axis.set(xlabel="time (ns)", ylabel="PA minus rest (mV)", title="1 pe pulse at PA")
        axis.legend()
        axis.grid(alpha=0.3)
        save(shape, "pa_pulse")
        written.append("pa_pulse")

    if "zin" in data:
        shape, (axis,) = figure()
        for corner, rows in data["zin"].items():
            axis.semilogx(column(rows, 0), column(rows, 1), color=COLOURS[corner], label=corner)
        axis.axvline(100e6, color="grey", linewidth=0.8, linestyle=":")
        axis.set(xlabel="frequency (Hz)", ylabel="|Zin| (ohm)", title="Input impedance at IN")
        axis.legend()
        axis.grid(alpha=0.3, which="both")
        save(shape, "zin")
        written.append("zin")

    if "loop_preamp" in data:
        shape, (gain, phase) = figure(2)
        for corner, rows in data["loop_preamp"].items():
            gain.semilogx(column(rows, 0), column(rows, 1), color=COLOURS[corner], label=corner)
            phase.semilogx(column(rows, 0), column(rows, 2), color=COLOURS[corner])
        gain.axhline(0, color="grey", linewidth=0.8)
        gain.set(ylabel="gain (dB)", title="Preamplifier loop gain")
        phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
        gain.legend()
        for axis in (gain, phase):
            axis.grid(alpha=0.3, which="both")
        save(shape, "loop_preamp")
        written.append("loop_preamp")

    if "delay" in data:
        shape, (axis,) = figure()
        for corner, rows in data["delay"].items():
            axis.plot(column(rows, 0), column(rows, 1), color=COLOURS[corner], marker="o", markersize=3, label=corner)
            axis.plot(column(rows, 0), column(rows, 2), color=COLOURS[corner], linestyle="--")
        axis.set(xscale="log", xlabel="pulse size (pe)", ylabel="trigger delay (ns)",
                 title="Trigger delay, transistors (solid) and model (dashed)")
        axis.legend()
        axis.grid(alpha=0.3, which="both")
        save(shape, "delay")
        written.append("delay")

    if "recovery" in data:
        shape, (recovery, peak) = figure(2)
        for corner, rows in data["recovery"].items():
            recovery.plot(column(rows, 0), column(rows, 1), color=COLOURS[corner], marker="o", markersize=3, label=corner)
            peak.plot(column(rows, 0), column(rows, 2), color=COLOURS[corner], marker="o", markersize=3)
        recovery.set(xscale="log", ylabel="recovery (ns)", title="Recovery after large pulses")
        peak.set(xscale="log", xlabel="event size (pe)", ylabel="IN peak (V)")
        recovery.legend()
        for axis in (recovery, peak):
            axis.grid(alpha=0.3, which="both")
        save(shape, "recovery")
        written.append("recovery")

    if "threshold" in data:
        shape, (axis,) = figure()
        for corner, rows in data["threshold"].items():
            axis.plot(column(rows, 0), column(rows, 2), color=COLOURS[corner], marker="o", markersize=3, label=corner)
            axis.plot(column(rows, 0), column(rows, 1), color=COLOURS[corner], linestyle="--")
        offsets = column(next(iter(data["threshold"].values())), 0)
        axis.plot(offsets, [0.05 * offset for offset in offsets], color="grey", linewidth=0.8, linestyle=":")
        axis.set(xlabel="OFS code", ylabel="threshold (pe)",
                 title="Smallest firing 1 ns pulse (solid) and DC threshold (dashed)")
        axis.legend()
        axis.grid(alpha=0.3)
        save(shape, "threshold")
        written.append("threshold")

    if "etot" in data:
        shape, (axis,) = figure()
        for corner, (transistor, model) in data["etot"].items():
            axis.plot(column(transistor, 0), column(transistor, 1), color=COLOURS[corner], marker="o", markersize=3,
                      label=corner)
            model = [row for row in model if row[1] > 0]
            axis.plot(column(model, 0), column(model, 1), color=COLOURS[corner], linestyle="--")
        axis.set(xlabel="event size (pe), 40 ns decay", ylabel="ETOT width (ns)",
                 title="ETOT width, transistors (solid) and model (dashed)")
        axis.legend()
        axis.grid(alpha=0.3)
        save(shape, "etot_width")
        written.append("etot_width")

    if "records" in data:
        shape, axes = pyplot.subplots(1, 2, figsize=(6, 4), dpi=100)
        scurve, height = axes
        for corner, records in data["records"].items():
            scurve.plot(column(records["scurve"], 0), column(records["scurve"], 1), color=COLOURS[corner],
                        marker="o", markersize=3, label=corner)
            height.plot(column(records["height"], 0), column(records["height"], 1), color=COLOURS[corner],
                        marker="o", markersize=3)
        scurve.set(xlabel="DAC code", ylabel="share with HIT high", title="S-curve at DC")
        height.set(xlabel="pulse size (pe)", ylabel="share that fires", title="0.5 pe code")
        scurve.legend()
        for axis in axes:
            axis.grid(alpha=0.3)
        save(shape, "scurve")

        shape, (axis,) = figure()
        for corner, records in data["records"].items():
            bins = records["bin"]
            axis.step(column(bins, 0), column(bins, 1), where="mid", color=COLOURS[corner],
                      label=f"{corner}, {records['jitter_ps']:g} ps rms")
        axis.set(xlabel="trigger delay (ns)", ylabel="pulses in 10 ps", title="Model jitter, 1 pe at the 0.5 pe code")
        axis.legend()
        axis.grid(alpha=0.3)
        save(shape, "jitter_histogram")

        shape, (axis,) = figure()
        for corner, records in data["records"].items():
            bins = records["energy"]
            axis.step(column(bins, 0), column(bins, 1), where="mid", color=COLOURS[corner],
                      label=f"{corner}, photopeak at {records['photopeak_etot_ns']:g} ns")
        axis.set(xlabel="ETOT width (ns)", ylabel="events in 5 ns",
                 title="Model energy spectrum at 511 keV")
        axis.legend()
        axis.grid(alpha=0.3)
        save(shape, "energy_spectrum")
        written += ["scurve", "jitter_histogram", "energy_spectrum"]

    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="build/signoff/jackdaw, or the --out folder of signoff sim")
    parser.add_argument("--records", type=Path, default=Path("build/records"), help="folder of make model-records")
    parser.add_argument("--out", type=Path, default=Path("doc/curves"))
    parser.add_argument("--only", action="append", choices=CURVES, help="draw these curves alone; repeat for more")
    args = parser.parse_args(argv)
    try:
        data = read_inputs(args.root, args.records, args.only or CURVES)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    for name in draw(data, args.out):
        print(f"curves: wrote {args.out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
