#!/usr/bin/env python3
"""Code error of one channel run: reads the captured code bits from the deck's log."""

import os
import re
import sys
from pathlib import Path

# code boundaries in tissue resistance, ohm
BOUNDARIES = [10e3, 25e3, 40e3, 55e3, 70e3, 85e3, 100e3]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def spice_number(text):
    match = re.fullmatch(rf"\s*({NUMBER})(meg|[tgkmunpf])?\w*\s*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def expected_code(rtissue):
    if rtissue < 0:
        raise ValueError(f"negative tissue resistance {rtissue}")
    if any(abs(rtissue - boundary) < 1.0 for boundary in BOUNDARIES):
        raise ValueError(f"{rtissue} ohm lies on a code boundary")
    return sum(rtissue > boundary for boundary in BOUNDARIES)


def logic_level(volts, supply):
    """A bit read from an output node; anything between 20 % and 80 % of the supply is no level."""
    if volts < 0.2 * supply:
        return 0
    if volts > 0.8 * supply:
        return 1
    raise ValueError(f"output at {volts:.3f} V is no logic level at {supply:.2f} V")


def read_figures(text, names):
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
        if len(values) != 1:
            raise ValueError(f"expected one '{name} = value' line, found {len(values)}")
        found[name] = float(values[0])
    return found


def code_error(text, rtissue, supply):
    figures = read_figures(text, ["code0_v", "code1_v", "code2_v"])
    code = sum(logic_level(figures[f"code{bit}_v"], supply) << bit for bit in range(3))
    return code, abs(code - expected_code(rtissue))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    rtissue = spice_number(os.environ["SIGNOFF_RTISSUE"])
    supply = float(os.environ["SIGNOFF_VDD_D"])
    code, error = code_error((folder / "run.log").read_text(), rtissue, supply)
    print(f"code = {code}")
    print(f"code_err = {error}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as problem:
        sys.exit(f"channel_code: {problem}")
