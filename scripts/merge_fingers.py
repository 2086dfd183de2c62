#!/usr/bin/env python3
# ==========================================================================================
# merge_fingers.py  parallel fingers of an extracted netlist as one device
# ==========================================================================================
"""Merges the parallel fingers of each MOS device in an extracted SPICE netlist.

Magic writes one device for each finger, so the drawn core simulates about seven times as many
BSIM4 instances as its schematic. Fingers with the same four nets (drain and source in either
order), model, width and length become one instance with nf fingers and the summed junction
geometry, which the kit's models simulate as before. A dummy whose four terminals sit on one
net carries no charge and is left out. Every other line passes unchanged. The merged netlist
is kept only if its total MOS width for each model, length and set of nets equals the extraction's.

    merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import os
import re
import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_text  # noqa: E402

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\w*)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
GEOMETRY = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text, line):
    """Reads a SPICE number with its scale suffix (1.19684k)."""
    return spice_text.number(text, line, MergeError)


def parse_device(line):
    """Returns (name, d, g, s, b, model, parameters) for a MOS line, or None for any other."""
    match = MOS.match(line)
    if not match:
        return None
    name, drain, gate, source, body, model, rest = match.groups()
    parameters = dict(PARAMETER.findall(rest))
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key}= in: {line.strip()}")
    if "nf" in parameters or "m" in parameters:
        raise MergeError(f"already merged (nf= or m=): {line.strip()}")
    values = {key: number(value, line) for key, value in parameters.items()}
    return name, drain, gate, source, body, model, values


def merge(lines):
    """Returns the lines with parallel fingers merged; raises MergeError on a garbled device."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    output, groups, slot = [], OrderedDict(), {}
    for line in lines:
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in an extracted netlist")
        device = parse_device(line)
        if device is None:
            if line.lower().startswith(".ends"):
                output.extend(("GROUP", key) for key in groups if slot[key] is None)
                for key in groups:
                    slot[key] = True
            output.append(line)
            continue
        name, drain, gate, source, body, model, values = device
        if drain == gate == source == body:
            continue
        first, second = sorted((drain, source))
        key = (first, gate, second, body, model.lower(), values["w"], values["l"])
        group = groups.setdefault(key, {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        slot.setdefault(key, None)
        group["count"] += 1
        swapped = drain != first
        for own, merged in (("ad", "as" if swapped else "ad"), ("as", "ad" if swapped else "as"),
                            ("pd", "ps" if swapped else "pd"), ("ps", "pd" if swapped else "ps")):
            group[merged] += values.get(own, 0.0)

    text = []
    for item in output:
        if isinstance(item, tuple):
            key = item[1]
            first, gate, second, body, model, width, length = key
            group = groups[key]
            count = group["count"]
            # w is the total over nf fingers, written to nine digits to stay inside the check's tolerance
            text.append(f"{group['name']} {first} {gate} {second} {body} {model} "
                        f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                        f"w={width * count:.9g} l={length:.6g} nf={count}\n")
        else:
            text.append(item)
    return text


# ------------------------------------------------------------------------------------------
# width check
# ------------------------------------------------------------------------------------------
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.I)
TOLERANCE = 1e-6


def widths(lines, side):
    """Total MOS width by subcircuit, model, length and nets; raises MergeError on a garbled device."""
    totals, cell = {}, None
    for line in spice_text.joined(lines):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            cell = fields[1] if len(fields) > 1 else ""
            continue
        if word == ".ends":
            cell = None
            continue
        if not word.startswith("x") or not any(MOS_MODEL.match(field) for field in fields):
            continue

        if len(fields) < 6 or not MOS_MODEL.match(fields[5]) or any("=" in field for field in fields[1:5]):
            raise MergeError(f"unreadable MOS line in the {side} netlist: {line.strip()}")
        parameters = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise MergeError(f"unreadable MOS line in the {side} netlist: {line.strip()}")
            parameters[key.lower()] = number(value, line)
        for key in ("w", "l"):
            if key not in parameters:
                raise MergeError(f"no {key}= in the {side} netlist: {line.strip()}")

        drain, gate, source, body = fields[1:5]
        if drain == gate == source == body:
            continue
        # lengths keyed at the six digits the merge writes
        key = (cell, fields[5].lower(), float(f"{parameters['l']:.6g}"), tuple(sorted((drain, source))), gate, body)
        totals[key] = totals.get(key, 0.0) + parameters["w"] * parameters.get("m", 1.0)
    return totals


def check(extracted_lines, merged_lines):
    """Returns one message for each device group whose total width differs between the netlists."""
    extracted = widths(extracted_lines, "extracted")
    merged = widths(merged_lines, "merged")
    problems = []
    for key in sorted(set(extracted) | set(merged), key=str):
        cell, model, length, (first, second), gate, body = key
        label = f"{model} l={length:g} d/s={first},{second} g={gate} b={body} in {cell or 'the top level'}"
        if key not in merged:
            problems.append(f"{label}: extracted w={extracted[key]:.9g}, none merged")
        elif key not in extracted:
            problems.append(f"{label}: merged w={merged[key]:.9g}, none extracted")
        elif abs(extracted[key] - merged[key]) > TOLERANCE * max(abs(extracted[key]), abs(merged[key])):
            problems.append(f"{label}: extracted w={extracted[key]:.9g}, merged w={merged[key]:.9g}")
    return problems


# ------------------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    target = argv[2]
    temporary = target + ".tmp"
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        merged = merge(lines)
        with open(temporary, "w") as handle:
            handle.writelines(merged)
        with open(temporary) as handle:
            problems = check(lines, handle.readlines())
        if problems:
            raise MergeError("merged netlist differs from the extraction:\n  " + "\n  ".join(problems))
        os.replace(temporary, target)
    except (OSError, UnicodeDecodeError, MergeError) as error:
        # An earlier merged netlist is removed too, so that no bench or make run takes it as current.
        for path in (temporary, target):
            if os.path.exists(path):
                os.remove(path)
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
