import numpy as np

from measure import edges, wrdata
from measure.wrdata import MeasureError

GATES = ["v(xcore.xout.oa)", "v(xcore.xout.ob)", "v(xcore.xout.ox)",
         "v(xcore.xout.oy)", "v(xcore.xout.gr)"]
COLUMNS = ["v(icp)", "v(vdd)", "v(tank)", "v(ref)", "v(div)", "v(vctrlp)", "v(vctrln)",
           "v(hold)", "i(vmp)", "i(vmn)"] + GATES
ICP_TOLERANCE = 0.10
CM_LIMIT = 0.025
GATE_MARGIN = 0.15
SETTLED_PAIRS = 5


def release_time(time, hold, threshold):
    falls = edges.falling(time, hold, threshold)
    if len(falls) == 0:
        raise MeasureError("hold never falls, the PFD is never released")
    release = falls[-1]
    if hold[-1] > threshold:
        raise MeasureError("hold is high at the end of the run")
    return release


def cycles(data, threshold, release):
    """Per reference cycle after release: window start, phase error, charge, worst cm, gates.

    Each window starts a quarter period ahead of a rising ref edge. The phase error is the div
    edge less the ref edge, so a positive error (div late) must fire an up pulse, which raises
    Ip - In. The gates are time averages over the window, so that they do not follow the
    simulator's step, which is dense around the edges.
    """
    time = data["time"]
    reference = edges.rising(time, data["v(ref)"], threshold)
    reference = reference[reference > release]
    divided = edges.rising(time, data["v(div)"], threshold)
    if len(reference) < 2 * SETTLED_PAIRS + 2:
        raise MeasureError(f"{len(reference)} ref edges after release, needs {2 * SETTLED_PAIRS + 2}")
    period = float(np.median(np.diff(reference)))
    differential = data["i(vmp)"] - data["i(vmn)"]
    common = (data["v(vctrlp)"] + data["v(vctrln)"]) / 2 - data["v(tank)"]
    rows = []
    for edge, following in zip(reference[:-1], reference[1:]):
        start, stop = edge - period / 4, following - period / 4
        nearest = divided[np.argmin(np.abs(divided - edge))] if len(divided) else np.nan
        if not abs(nearest - edge) < period / 4:
            raise MeasureError(f"no div edge within a quarter period of the ref edge at {edge:.4g} s")
        inside = (time >= start) & (time <= stop)
        gates = [edges.integrate(time, data[name], start, stop) / (stop - start) for name in GATES]
        rows.append((start, nearest - edge, edges.integrate(time, differential, start, stop),
                     float(np.max(np.abs(common[inside]))), gates))
    return rows


def measure(folder):
    data = wrdata.read(folder / "startup.dat", COLUMNS)
    vdd = float(data["v(vdd)"][-1])
    if not vdd > 1.0:
        raise MeasureError(f"supply ends at {vdd:.3g} V")
    icp = float(data["v(icp)"][-1]) * 1e-6
    if not icp > 0:
        raise MeasureError("pump setting is not positive")
    threshold = vdd / 2
    release = release_time(data["time"], data["v(hold)"], threshold)
    rows = cycles(data, threshold, release)

    pairs = []
    for first, second in zip(rows[0::2], rows[1::2]):
        spread = first[1] - second[1]
        if abs(spread) < 0.5e-9:
            raise MeasureError(f"consecutive cycles at {first[0]:.4g} s differ by {spread:.3g} s of phase")
        current = (first[2] - second[2]) / spread
        error = current / icp - 1
        cm = max(first[3], second[3])
        gates = first[4] + second[4]
        good = (abs(error) <= ICP_TOLERANCE and cm <= CM_LIMIT
                and all(GATE_MARGIN <= gate <= vdd - GATE_MARGIN for gate in gates))
        pairs.append((first[0], error, cm, min(gates), max(gates), good))

    if len(pairs) < SETTLED_PAIRS or not all(pair[5] for pair in pairs[-SETTLED_PAIRS:]):
        last = pairs[-1]
        raise MeasureError(f"not settled at the end: pump current {100 * last[1]:+.3g} %, "
                           f"common mode {1e3 * last[2]:.3g} mV, gates {last[3]:.3g} to {last[4]:.3g} V")
    settled = len(pairs)
    while settled > 0 and pairs[settled - 1][5]:
        settled -= 1
    final = pairs[-SETTLED_PAIRS:]
    return [
        ("release_us", release * 1e6),
        ("icp_err_pct", 100 * float(np.mean([pair[1] for pair in final]))),
        ("cm_err_mv", 1e3 * max(pair[2] for pair in final)),
        ("gate_min_v", min(pair[3] for pair in final)),
        ("gate_max_v", max(pair[4] for pair in final)),
        ("settle_us", pairs[settled][0] * 1e6),
    ]


if __name__ == "__main__":
    wrdata.main("measure.startup", measure)
