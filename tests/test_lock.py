import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from measure import lock
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def figures(folder):
    return dict(lock.measure(folder))


def test_locks_at_1p2_us(tmp_path):
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(1.2e-6))
    result = figures(tmp_path)
    assert result["lock_us"] == pytest.approx(1.2, abs=1e-6)
    assert result["release_us"] == pytest.approx(0.70005, abs=1e-6)
    assert result["final_error_ps"] == pytest.approx(3.0, abs=0.01)


def test_repeated_time_layout(tmp_path):
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(1.2e-6), layout="repeated")
    assert figures(tmp_path)["lock_us"] == pytest.approx(1.2, abs=1e-6)


def test_negative_error_sign(tmp_path):
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(0.5e-6, final_error=-7e-12))
    result = figures(tmp_path)
    assert result["lock_us"] == pytest.approx(0.5, abs=1e-6)
    assert result["final_error_ps"] == pytest.approx(-7.0, abs=0.01)


def test_never_locks(tmp_path):
    div = np.arange(2e-9, 4.6e-6, 1 / 105e6)
    generate.write_lock(tmp_path / "lock.dat", div)
    with pytest.raises(MeasureError, match="not locked"):
        figures(tmp_path)


def test_locks_too_late(tmp_path):
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(3.0e-6))
    with pytest.raises(MeasureError, match="not locked"):
        figures(tmp_path)


def test_run_too_short_after_release(tmp_path):
    div = generate.locking_div_edges(1.2e-6, stop=3.9e-6)
    generate.write_lock(tmp_path / "lock.dat", div, stop=3.9e-6)
    with pytest.raises(MeasureError, match="after release"):
        figures(tmp_path)


def test_missing_div_edge_is_bad(tmp_path):
    div = generate.locking_div_edges(1.2e-6)
    missing = np.argmin(np.abs(div - (generate.RELEASE + 2.0e-6)))
    generate.write_lock(tmp_path / "lock.dat", np.delete(div, missing))
    assert figures(tmp_path)["lock_us"] == pytest.approx(2.0, abs=0.011)


def test_extra_div_edge_is_bad(tmp_path):
    div = generate.locking_div_edges(1.2e-6)
    falls = div + generate.PERIOD / 2
    edge = np.argmin(np.abs(div - (generate.RELEASE + 2.3e-6)))
    falls[edge] = div[edge] + 2e-9
    glitch = div[edge] + 3e-9
    generate.write_lock(tmp_path / "lock.dat", np.append(div, glitch), np.append(falls, glitch + 1e-9))
    assert figures(tmp_path)["lock_us"] == pytest.approx(2.3, abs=1e-6)


def test_tolerance_is_50_ps(tmp_path):
    reference = generate.reference_edges(4.51e-6)
    errors = np.full(len(reference), 49e-12)
    errors[100] = 51e-12
    generate.write_lock(tmp_path / "lock.dat", reference + errors)
    assert figures(tmp_path)["lock_us"] == pytest.approx((reference[100] - generate.RELEASE) * 1e6, abs=1e-6)


def test_no_div_after_release(tmp_path):
    div = generate.reference_edges(0.5e-6)
    generate.write_lock(tmp_path / "lock.dat", div)
    with pytest.raises(MeasureError, match="div has no edges"):
        figures(tmp_path)


def test_hold_never_falls(tmp_path):
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(1.2e-6), hold_falls=False)
    with pytest.raises(MeasureError, match="hold never falls"):
        figures(tmp_path)


def hold_pulses(*lows, vdd=generate.VDD, edge=generate.EDGE):
    """hold high from the start, low over each (fall, rise) pair; rise None stays low."""
    times, values = [0.0], [vdd]
    for fall, rise in lows:
        times += [fall - edge / 2, fall + edge / 2]
        values += [vdd, 0.0]
        if rise is not None:
            times += [rise - edge / 2, rise + edge / 2]
            values += [0.0, vdd]
    return np.array(times), np.array(values)


def test_hold_low_before_first_ref_edge_is_not_release(tmp_path):
    hold = hold_pulses((0.5e-9, 5e-9), (generate.RELEASE, None))
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(1.2e-6), hold=hold,
                        first_ref=1e-9)
    result = figures(tmp_path)
    assert result["release_us"] == pytest.approx(0.70005, abs=1e-6)
    assert result["lock_us"] == pytest.approx(1.2, abs=1e-6)


def test_hold_low_after_first_ref_edge_is_release(tmp_path):
    hold = hold_pulses((100e-9, 105e-9), (generate.RELEASE, None))
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(1.2e-6), hold=hold)
    with pytest.raises(MeasureError, match="asserted again after the release at 0.1000 us"):
        figures(tmp_path)


def test_hold_asserted_again(tmp_path):
    hold = hold_pulses((generate.RELEASE, 2.0e-6))
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(1.2e-6), hold=hold)
    with pytest.raises(MeasureError, match="asserted again"):
        figures(tmp_path)


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "measure.lock", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    generate.write_lock(tmp_path / "lock.dat", generate.locking_div_edges(1.2e-6))
    result = run_module(tmp_path)
    assert result.returncode == 0
    assert "lock_us = 1.2\n" in result.stdout


def test_command_fails_on_missing_file(tmp_path):
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "lock.dat: file is missing" in result.stderr


def test_command_fails_on_garbled_file(tmp_path):
    shutil.copy(CASES / "garbled_lock.dat", tmp_path / "lock.dat")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 4 is garbled" in result.stderr
