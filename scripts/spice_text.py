# ==========================================================================================
# spice_text.py  SPICE numbers and continuation lines
# ==========================================================================================
"""Readers shared by the scripts that parse the extraction."""

import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


def number(text, line, error):
    """Reads a SPICE number with its scale suffix (1.19684k); raises error on anything else."""
    match = SPICE_NUMBER.match(text)
    if not match:
        raise error(f"not a number ({text}) in: {line.strip()}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def joined(lines):
    """The lines with every continuation (+) joined to the line before it."""
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] = result[-1].rstrip("\n") + " " + line[1:]
        else:
            result.append(line)
    return result
