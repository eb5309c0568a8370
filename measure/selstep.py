import numpy as np

from measure import cmrecover, wrdata
from measure.wrdata import MeasureError

FILE = "selstep.dat"


def measure(folder):
    """Time from the start of the run until the common mode stays within the band of vtank.

    A change of setting that never moves the common mode out of the band settles at zero.
    """
    data = wrdata.read(folder / FILE, cmrecover.COLUMNS)
    time = data["time"]
    error = (data["v(vctrlp)"] + data["v(vctrln)"]) / 2 - data["v(tank)"]
    if abs(error[0]) > cmrecover.BAND:
        raise MeasureError(f"{FILE}: the common mode starts {error[0] * 1e3:.3g} mV from vtank, "
                           "the operating point is not settled")
    if np.any(np.abs(error) > cmrecover.BAND):
        try:
            settle = cmrecover.settle_time(time, error)
        except MeasureError as problem:
            raise MeasureError(f"{FILE}: {problem}") from None
    else:
        settle = 0.0
    return [("cm_peak_mv", float(np.max(np.abs(error))) * 1e3), ("settle_us", settle * 1e6)]


if __name__ == "__main__":
    wrdata.main("measure.selstep", measure)
