import numpy as np

from measure import edges, wrdata
from measure.wrdata import MeasureError

COLUMNS = ["i(vlevel)", "v(ref)", "v(hold)", "v(vdd)"]
LEVELS = [("m04", "spo_m04.dat"), ("0", "spo_0.dat"), ("p04", "spo_p04.dat")]
CALIBRATION_FILE = "spo_cal.dat"
CALIBRATION_DELAY = 20e-12
SETTLING_CYCLES = 4
MEASURED_CYCLES = 8


def integrate(time, current, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)))


def charge_per_cycle(time, current, ref, hold, threshold):
    """Net charge per reference cycle through the floating source after the PFD release.

    The window starts a quarter period ahead of a rising ref edge, away from both the
    phase comparison and the chopper edge at the falling ref edge.
    """
    falls = edges.falling(time, hold, threshold)
    if len(falls) == 0:
        raise MeasureError("hold never falls, the PFD is never released")
    release = falls[0]
    if np.any(edges.rising(time, hold, threshold) > release):
        raise MeasureError("hold is asserted again after release")

    reference = edges.rising(time, ref, threshold)
    reference = reference[reference > release]
    needed = SETTLING_CYCLES + MEASURED_CYCLES + 1
    if len(reference) < needed:
        raise MeasureError(f"{len(reference)} ref edges after release, needs {needed}")
    first = reference[SETTLING_CYCLES]
    last = reference[SETTLING_CYCLES + MEASURED_CYCLES]
    period = (last - first) / MEASURED_CYCLES
    start, stop = first - period / 4, last - period / 4
    if stop > time[-1]:
        raise MeasureError("run ends inside the measured cycles")
    return integrate(time, current, start, stop) / MEASURED_CYCLES


def read_charge(path):
    data = wrdata.read(path, COLUMNS)
    threshold = np.median(data["v(vdd)"]) / 2
    if not threshold > 0:
        raise MeasureError(f"{path}: vdd column is not positive")
    try:
        return charge_per_cycle(data["time"], data["i(vlevel)"], data["v(ref)"],
                                data["v(hold)"], threshold)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def worst(values):
    """The value of largest magnitude, keeping its sign; the first one wins a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def offsets(charges, calibration):
    """Static phase offsets (s) from charges per cycle, scaled by the calibration step.

    A delayed div adds up-pulse charge, which flows into the source from vctrlp, so the
    calibration charge must be positive. Anything else is a reversed pump or bench.
    """
    slope = (calibration - charges["0"]) / CALIBRATION_DELAY
    if not np.isfinite(slope) or slope <= 0:
        raise MeasureError(f"calibration step moved {slope * 1e3:.4g} fC/ps, expected a positive charge")
    return {name: charge / slope for name, charge in charges.items()}, slope


def measure(folder):
    charges = {name: read_charge(folder / filename) for name, filename in LEVELS}
    calibration = read_charge(folder / CALIBRATION_FILE)
    spo, slope = offsets(charges, calibration)
    return [
        ("spo_m04_ps", spo["m04"] * 1e12),
        ("spo_0_ps", spo["0"] * 1e12),
        ("spo_p04_ps", spo["p04"] * 1e12),
        ("charge_per_ps_fc", slope * 1e3),
        ("spo_ps", worst(spo.values()) * 1e12),
    ]


if __name__ == "__main__":
    wrdata.main("measure.spo", measure)
