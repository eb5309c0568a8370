import numpy as np

from measure import edges, wrdata
from measure.wrdata import MeasureError

DATA_FILE = "lock.dat"
COLUMNS = ["v(ref)", "v(div)", "v(xdut.hold)", "v(vdd)"]

TOLERANCE = 50e-12
MIN_RUN_AFTER_RELEASE = 3.5e-6
MIN_LOCKED_STRETCH = 1e-6
FINAL_CYCLES = 50


def pair_edges(reference, divided, period, end):
    """Return (ref edge, error) for every ref edge whose half-period window ends before end.

    The error is NaN where the window holds no div edge or more than one.
    """
    judged = reference[reference + period / 2 <= end]
    errors = np.full(len(judged), np.nan)
    for index, edge in enumerate(judged):
        inside = divided[(divided >= edge - period / 2) & (divided < edge + period / 2)]
        if len(inside) == 1:
            errors[index] = inside[0] - edge
    return judged, errors


def analyse(ref, div, hold, time, threshold):
    end = time[-1]

    # d_cosim drives hold low until ctrl is reset, so a deck that starts with hold high sees it
    # fall before the first ref edge. That is not a release.
    first_ref = edges.rising(time, ref, threshold)[:1]
    falls = edges.falling(time, hold, threshold)
    if len(first_ref):
        falls = falls[falls > first_ref[0]]
    if len(falls) == 0:
        raise MeasureError("hold never falls, the PFD is never released")
    release = falls[0]
    if np.any(edges.rising(time, hold, threshold) > release):
        raise MeasureError(f"hold is asserted again after the release at {release * 1e6:.4f} us")
    if end - release < MIN_RUN_AFTER_RELEASE:
        raise MeasureError(f"run ends {(end - release) * 1e6:.3f} us after release, "
                           f"needs {MIN_RUN_AFTER_RELEASE * 1e6:.1f} us")

    reference = edges.rising(time, ref, threshold)
    reference = reference[reference > release]
    divided = edges.rising(time, div, threshold)
    if len(reference) < 2:
        raise MeasureError("ref has no edges after release")
    if np.count_nonzero(divided > release) == 0:
        raise MeasureError("div has no edges after release")
    period = np.median(np.diff(reference))

    judged, errors = pair_edges(reference, divided, period, end)
    bad = np.isnan(errors) | (np.abs(errors) > TOLERANCE)
    last_bad = judged[bad][-1] if np.any(bad) else release
    stretch = judged[-1] - last_bad
    if stretch < MIN_LOCKED_STRETCH:
        raise MeasureError(f"not locked: last bad edge at {(last_bad - release) * 1e6:.4f} us "
                           f"after release, {stretch * 1e6:.3f} us of good edges follow")

    return {
        "release": release,
        "lock": last_bad - release,
        "final_error": float(np.mean(errors[-FINAL_CYCLES:])),
    }


def measure(folder):
    data = wrdata.read(folder / DATA_FILE, COLUMNS)
    threshold = np.median(data["v(vdd)"]) / 2
    if not threshold > 0:
        raise MeasureError("vdd column is not positive")
    result = analyse(data["v(ref)"], data["v(div)"], data["v(xdut.hold)"], data["time"], threshold)
    return [
        ("release_us", result["release"] * 1e6),
        ("lock_us", result["lock"] * 1e6),
        ("final_error_ps", result["final_error"] * 1e12),
    ]


if __name__ == "__main__":
    wrdata.main("measure.lock", measure)
