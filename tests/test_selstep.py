import math

import numpy as np
import pytest

from cases import generate
from measure import selstep
from measure.wrdata import MeasureError


def write_step(folder, dip, tau=0.2e-6, stop=1.2e-6, points=2401, layout="single"):
    """Common mode at vtank until 1 ns, then thrown by dip and relaxing with tau."""
    time = np.linspace(0, stop, points)
    common = 0.9 + np.where(time < 1e-9, 0.0, dip * np.exp(-(time - 1e-9) / tau))
    generate.write_wrdata(folder / selstep.FILE, time,
                          [common + 0.05, common - 0.05, np.full(points, 0.9)],
                          generate.RECOVER_NAMES, layout)


def figures(folder):
    return dict(selstep.measure(folder))


@pytest.mark.parametrize("dip", [-0.1, 0.1])
def test_known_recovery_both_signs(tmp_path, dip):
    write_step(tmp_path, dip)
    result = figures(tmp_path)
    assert result["settle_us"] == pytest.approx(0.001 + 0.2 * math.log(0.1 / 0.025), abs=0.003)
    assert result["cm_peak_mv"] == pytest.approx(100, abs=1)


def test_small_step_settles_at_zero(tmp_path):
    write_step(tmp_path, 0.01)
    assert figures(tmp_path)["settle_us"] == 0.0


def test_slow_recovery_fails(tmp_path):
    write_step(tmp_path, 0.3, tau=0.6e-6)
    with pytest.raises(MeasureError, match="still"):
        selstep.measure(tmp_path)


def test_unsettled_start_fails(tmp_path):
    write_step(tmp_path, 0.1, tau=0.1e-6)
    data = (tmp_path / selstep.FILE).read_text().splitlines()
    first = data[1].split()
    first[1] = "1.2"
    data[1] = " ".join(first)
    (tmp_path / selstep.FILE).write_text("\n".join(data) + "\n")
    with pytest.raises(MeasureError, match="starts"):
        selstep.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        selstep.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_step(tmp_path, 0.1)
    lines = (tmp_path / selstep.FILE).read_text().splitlines()
    lines[100] = "0.1 oops"
    (tmp_path / selstep.FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        selstep.measure(tmp_path)
