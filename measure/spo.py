import numpy as np

from measure import edges, wrdata
from measure.wrdata import MeasureError

DATA_FILE = "spo.dat"
COLUMNS = ["ipin", "v(vctrlp)", "v(vctrln)", "v(ref)", "v(div)", "v(hold)", "v(vdd)"]
LEVELS = [("m04", -0.4), ("0", 0.0), ("p04", 0.4)]
CALIBRATION_LEVEL = "0"
CALIBRATION_DELAY = 20e-12

# the bench's first_settle, settle, measured and calibrated parameters. Every level is
# measured over its last cycles.
FIRST_SETTLING_CYCLES = 4
SETTLING_CYCLES = 5
MEASURED_CYCLES = 4
CALIBRATION_SETTLING_CYCLES = 1

LEVEL_TOLERANCE = 5e-3
FLAT_TOLERANCE = 1e-3
LATE_THRESHOLD = 10e-12
DELAY_TOLERANCE = 1e-12
CM_DRIFT_LIMIT = 1e-3
OUTPUT_RANGE = (0.55, 1.25)


def release_time(time, hold, threshold):
    falls = edges.falling(time, hold, threshold)
    if len(falls) == 0:
        raise MeasureError("hold never falls, the PFD is never released")
    release = falls[0]
    if np.any(edges.rising(time, hold, threshold) > release):
        raise MeasureError("hold is asserted again after release")
    return release


def cycles(data, threshold):
    """One entry per reference cycle after the release.

    A cycle's window starts a quarter period ahead of its rising ref edge, away from both
    the phase comparison and the chopper edge at the falling ref edge.
    """
    time = data["time"]
    release = release_time(time, data["v(hold)"], threshold)
    reference = edges.rising(time, data["v(ref)"], threshold)
    reference = reference[reference > release]
    divided = edges.rising(time, data["v(div)"], threshold)
    if len(reference) < 3:
        raise MeasureError(f"{len(reference)} ref edges after release")
    period = float(np.median(np.diff(reference)))
    differential = data["v(vctrlp)"] - data["v(vctrln)"]

    result = []
    for edge in reference:
        start, stop = edge - period / 4, edge + period * 3 / 4
        if start <= release or stop > time[-1]:
            continue
        near = divided[np.abs(divided - edge) < period / 2]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} div edges near the ref edge at {edge * 1e9:.3f} ns")
        inside = (time >= start) & (time <= stop)
        span = np.concatenate((np.interp([start, stop], time, differential), differential[inside]))
        result.append({
            "start": start,
            "stop": stop,
            "delay": float(near[0] - edge),
            "level": float(np.mean(span)),
            "flat": float(np.ptp(span)) < FLAT_TOLERANCE,
            "charge": edges.integrate(time, data["ipin"], start, stop),
        })
    return result


def runs(entries):
    """Group consecutive flat cycles of one level and one div timing."""
    groups = []
    for entry in entries:
        late = entry["delay"] > LATE_THRESHOLD
        if not entry["flat"]:
            groups.append(None)
            continue
        last = groups[-1] if groups else None
        if last is not None and last["late"] == late and abs(last["level"] - entry["level"]) < FLAT_TOLERANCE:
            last["cycles"].append(entry)
        else:
            groups.append({"level": entry["level"], "late": late, "cycles": [entry]})
    return [group for group in groups if group is not None]


def find_run(groups, level, late):
    found = [group for group in groups if group["late"] == late and abs(group["level"] - level) < LEVEL_TOLERANCE]
    kind = "with div late" if late else "in phase"
    if not found:
        raise MeasureError(f"no cycles at {level:+.1f} V {kind}")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} separate runs at {level:+.1f} V {kind}")
    return found[0]["cycles"]


def window(cycles, skip, count, name):
    """The last count cycles, after at least skip settling cycles."""
    if len(cycles) < skip + count:
        raise MeasureError(f"{len(cycles)} cycles at {name}, needs {skip + count}")
    return cycles[len(cycles) - count:]


def alternating(charges):
    """Half the difference of consecutive cycles' charge, averaged over pairs."""
    charges = np.asarray(charges)
    return float(np.mean((charges[1::2] - charges[0::2]) / 2))


def pair_change(charges):
    """Mean charge of the last pair of cycles less that of the first pair."""
    pairs = np.asarray(charges).reshape(-1, 2).mean(axis=1)
    return float(pairs[-1] - pairs[0])


def common_mode_check(data, span, name):
    """Common-mode change across the span, and the outputs held within their range."""
    time = data["time"]
    start, stop = span[0]["start"], span[-1]["stop"]
    common = (data["v(vctrlp)"] + data["v(vctrln)"]) / 2
    drift = float(np.diff(np.interp([start, stop], time, common))[0])
    if abs(drift) > CM_DRIFT_LIMIT:
        raise MeasureError(f"common mode moves {drift * 1e3:.3g} mV across the cycles at {name}")
    inside = (time >= start) & (time <= stop)
    for column in ("v(vctrlp)", "v(vctrln)"):
        values = data[column][inside]
        low, high = OUTPUT_RANGE
        if values.min() < low or values.max() > high:
            raise MeasureError(f"{column} spans {values.min():.3f} to {values.max():.3f} V at {name}, "
                               f"outside {low} to {high} V")
    return drift


def worst(values):
    """The value of largest magnitude, keeping its sign; the first one wins a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def analyse(data):
    threshold = np.median(data["v(vdd)"]) / 2
    if not threshold > 0:
        raise MeasureError("vdd column is not positive")
    groups = runs(cycles(data, threshold))

    measured = {}
    for index, (name, level) in enumerate(LEVELS):
        skip = FIRST_SETTLING_CYCLES if index == 0 else SETTLING_CYCLES
        measured[name] = window(find_run(groups, level, late=False), skip, MEASURED_CYCLES, f"{level:+.1f} V")
    calibration_level = dict(LEVELS)[CALIBRATION_LEVEL]
    calibrated = window(find_run(groups, calibration_level, late=True), CALIBRATION_SETTLING_CYCLES,
                        MEASURED_CYCLES, f"{calibration_level:+.1f} V with div late")
    for entry in calibrated:
        if abs(entry["delay"] - CALIBRATION_DELAY) > DELAY_TOLERANCE:
            raise MeasureError(f"div is {entry['delay'] * 1e12:.2f} ps late in the calibration, "
                               f"expected {CALIBRATION_DELAY * 1e12:.0f} ps")

    charges = {name: [entry["charge"] for entry in span] for name, span in measured.items()}
    step = np.mean([entry["charge"] for entry in calibrated]) - np.mean(charges[CALIBRATION_LEVEL])
    slope = step / CALIBRATION_DELAY
    if not np.isfinite(slope) or slope <= 0:
        raise MeasureError(f"calibration step moved {step * 1e15:.4g} fC, expected a positive charge")

    drifts = [common_mode_check(data, span, name) for name, span in measured.items()]
    drifts.append(common_mode_check(data, calibrated, "the calibration"))

    return {
        "offset": {name: float(np.mean(values)) / slope for name, values in charges.items()},
        "ripple": {name: abs(alternating(values)) / slope for name, values in charges.items()},
        "pair_change": {name: pair_change(values) / slope for name, values in charges.items()},
        "slope": slope,
        "drift": worst(drifts),
    }


def measure(folder):
    data = wrdata.read(folder / DATA_FILE, COLUMNS)
    try:
        result = analyse(data)
    except MeasureError as error:
        raise MeasureError(f"{DATA_FILE}: {error}") from None
    offset = result["offset"]
    return [
        ("spo_m04_ps", offset["m04"] * 1e12),
        ("spo_0_ps", offset["0"] * 1e12),
        ("spo_p04_ps", offset["p04"] * 1e12),
        ("ripple_ps", max(result["ripple"].values()) * 1e12),
        ("charge_per_ps_fc", result["slope"] * 1e3),
        ("cm_drift_mv", result["drift"] * 1e3),
        ("pair_change_ps", worst(result["pair_change"].values()) * 1e12),
        ("spo_ps", worst(offset.values()) * 1e12),
    ]


if __name__ == "__main__":
    wrdata.main("measure.spo", measure)
