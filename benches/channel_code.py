#!/usr/bin/env python3
"""Code error of one channel run, from the deck's log, once every decision is shown to come from the strobe."""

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


def decision_faults(text, rtissue, supply):
    """Each comparator starts opposite to its decision, so each must change while the strobe is high and then hold."""
    names = [f"d{k}_{when}_v" for when in ("before", "during", "after") for k in range(1, 8)]
    figures = read_figures(text, names)
    faults = []
    for k, boundary in enumerate(BOUNDARIES, start=1):
        decision = int(rtissue > boundary)
        try:
            before, during, after = (logic_level(figures[f"d{k}_{when}_v"], supply) for when in ("before", "during", "after"))
        except ValueError as problem:
            faults.append(f"d{k}: {problem}")
            continue
        if before == decision:
            faults.append(f"d{k} was already {decision} before the strobe")
        elif during != decision:
            faults.append(f"d{k} stayed at {before} through the strobe, where it must decide {decision}")
        elif after != decision:
            faults.append(f"d{k} lost its decision {decision} when the strobe fell")
    return faults


def code_error(text, rtissue, supply):
    figures = read_figures(text, ["code0_v", "code1_v", "code2_v"])
    code = sum(logic_level(figures[f"code{bit}_v"], supply) << bit for bit in range(3))
    return code, abs(code - expected_code(rtissue))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    rtissue = spice_number(os.environ["SIGNOFF_RTISSUE"])
    supply = float(os.environ["SIGNOFF_VDD_D"])
    text = (folder / "run.log").read_text()
    faults = decision_faults(text, rtissue, supply)
    code, error = code_error(text, rtissue, supply)
    print(f"code = {code}")

    # A code without its decisions gets no code_err, so that its rows fail as the circuit's
    # own failure. An unreadable log is a broken run and exits non-zero.
    for fault in faults:
        print(f"no decision: {fault}")
    if not faults:
        print(f"code_err = {error}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as problem:
        sys.exit(f"channel_code: {problem}")
