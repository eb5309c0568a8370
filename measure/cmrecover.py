import numpy as np

from measure import wrdata
from measure.wrdata import MeasureError

COLUMNS = ["v(vctrlp)", "v(vctrln)", "v(tank)"]
CASES = ["zero_low", "zero_high", "vdd_low", "vdd_high"]
BAND = 25e-3
FINAL_SHARE = 0.1


def file_name(case):
    return f"recover_{case}.dat"


def settle_time(time, error):
    """Last time from the start of the run at which |error| exceeds the band.

    The crossing back into the band is interpolated between samples. The common mode must
    leave the band at some point, else the run did not start from its stated condition, and it
    must stay inside over the last tenth of the run.
    """
    outside = np.abs(error) > BAND
    if not np.any(outside):
        raise MeasureError("the common mode never leaves the band, the start condition is missing")
    tail = time >= time[-1] - FINAL_SHARE * (time[-1] - time[0])
    if np.any(outside & tail):
        raise MeasureError(f"the common mode is still {np.max(np.abs(error[tail])) * 1e3:.3g} mV from vtank "
                           f"in the last {FINAL_SHARE:.0%} of the run")
    last = np.nonzero(outside)[0][-1]
    before, after = abs(error[last]), abs(error[last + 1])
    fraction = (before - BAND) / (before - after)
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return crossing - time[0]


def measure(folder):
    figures = []
    for case in CASES:
        path = folder / file_name(case)
        data = wrdata.read(path, COLUMNS)
        error = (data["v(vctrlp)"] + data["v(vctrln)"]) / 2 - data["v(tank)"]
        try:
            figures.append((f"settle_{case}_us", settle_time(data["time"], error) * 1e6))
        except MeasureError as problem:
            raise MeasureError(f"{path.name}: {problem}") from None
    figures.append(("settle_us", max(value for _, value in figures)))
    return figures


if __name__ == "__main__":
    wrdata.main("measure.cmrecover", measure)
