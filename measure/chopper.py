"""Chopper residual and ripple from the current of a floating level source.

chopper.dat holds time, i(vlevel), v(chop) and the outputs. vlevel sits between vctrlp (plus)
and vctrln with the common mode free, so it carries (Ip - In)/2. The pump current that converts
charge to time comes from --icp-ua on the command line, else from SIGNOFF_ICP_UA.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import edges, wrdata
from measure.spo import alternating, common_mode_check
from measure.wrdata import MeasureError

DATA_FILE = "chopper.dat"
COLUMNS = ["i(vlevel)", "v(chop)", "v(vctrlp)", "v(vctrln)"]
SETTLING_CYCLES = 2
MEASURED_CYCLES = 4
SETTLED_TOLERANCE = 0.25e-12


def cycle_windows(time, chop):
    """Start of every whole reference cycle, a quarter period after a chopper edge, and the period.

    The chopper toggles at every falling ref edge, so its edges of both senses mark the
    cycles, and the window stays clear of both the exchange and the phase comparison.
    """
    low, high = np.min(chop), np.max(chop)
    if not high - low > 0.5:
        raise MeasureError(f"chop swings {high - low:.3g} V, the chopper does not toggle")
    threshold = (low + high) / 2
    toggles = np.sort(np.concatenate((edges.rising(time, chop, threshold), edges.falling(time, chop, threshold))))
    if len(toggles) < 3:
        raise MeasureError(f"{len(toggles)} chopper edges")
    period = float(np.median(np.diff(toggles)))
    if np.any(np.abs(np.diff(toggles) - period) > period / 10):
        raise MeasureError("chopper edges are not one reference period apart")
    starts = toggles + period / 4
    return starts[starts + period <= time[-1]], period


def cycle_charges(time, current, starts, period):
    return np.array([edges.integrate(time, current, start, start + period) for start in starts])


def analyse(data, icp):
    starts, period = cycle_windows(data["time"], data["v(chop)"])
    needed = SETTLING_CYCLES + MEASURED_CYCLES
    if len(starts) < needed:
        raise MeasureError(f"{len(starts)} whole cycles, needs {needed}")
    starts = starts[-MEASURED_CYCLES:]
    measured = cycle_charges(data["time"], data["i(vlevel)"], starts, period)

    # the floating source carries half of Ip - In
    to_time = 2 / icp
    halves = np.split(measured, 2)
    change = (np.mean(halves[1]) - np.mean(halves[0])) * to_time
    if abs(change) > SETTLED_TOLERANCE:
        raise MeasureError(f"not settled: the net charge per cycle moves {change * 1e12:.3g} ps "
                           "across the measured cycles")
    drift = common_mode_check(data, [{"start": starts[0], "stop": starts[-1] + period}], "the measured cycles")
    return {
        "residual": float(np.mean(measured)) * to_time,
        "ripple": abs(alternating(measured)) * to_time,
        "drift": drift,
    }


def pump_current(argument):
    if argument is not None:
        value = argument
    elif "SIGNOFF_ICP_UA" in os.environ:
        try:
            value = float(os.environ["SIGNOFF_ICP_UA"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_ICP_UA is {os.environ['SIGNOFF_ICP_UA']!r}, not a number") from None
    else:
        raise MeasureError("no pump current: give --icp-ua or set SIGNOFF_ICP_UA")
    if not value > 0:
        raise MeasureError(f"pump current {value} uA is not positive")
    return value * 1e-6


def measure(folder, icp):
    data = wrdata.read(folder / DATA_FILE, COLUMNS)
    try:
        result = analyse(data, icp)
    except MeasureError as error:
        raise MeasureError(f"{DATA_FILE}: {error}") from None
    return [
        ("chop_residual_ps", result["residual"] * 1e12),
        ("chop_ripple_ps", result["ripple"] * 1e12),
        ("cm_drift_mv", result["drift"] * 1e3),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.chopper")
    parser.add_argument("folder", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--icp-ua", type=float)
    arguments = parser.parse_args(argv)
    try:
        wrdata.report(measure(arguments.folder, pump_current(arguments.icp_ua)))
    except MeasureError as error:
        sys.exit(f"measure.chopper: error: {error}")


if __name__ == "__main__":
    main()
