import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases import generate
from measure import spo
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def figures(folder):
    return dict(spo.measure(folder))


def test_div_delay_reads_positive(tmp_path):
    generate.write_spo(tmp_path, {"p04": {"div_delay": 20e-12}})
    result = figures(tmp_path)
    assert result["spo_p04_ps"] == pytest.approx(20.0, abs=2.0)
    assert result["spo_0_ps"] == pytest.approx(0.0, abs=0.5)
    assert result["spo_ps"] == pytest.approx(20.0, abs=2.0)


def test_ref_delay_reads_negative(tmp_path):
    generate.write_spo(tmp_path, {"m04": {"ref_delay": 20e-12}})
    result = figures(tmp_path)
    assert result["spo_m04_ps"] == pytest.approx(-20.0, abs=2.0)
    assert result["spo_ps"] == pytest.approx(-20.0, abs=2.0)


@pytest.mark.parametrize("icp", [70e-6, 700e-6])
def test_one_sided_charge(tmp_path, icp):
    excess = 7e-12
    generate.write_spo(tmp_path, {}, calibration={"div_delay": 20e-12, "up_excess": excess},
                       icp=icp, up_excess=excess)
    charges = {name: spo.read_charge(tmp_path / filename) for name, filename in spo.LEVELS}
    assert charges["0"] == pytest.approx(icp / 2 * excess, rel=0.01)
    result = figures(tmp_path)
    for name in ("spo_m04_ps", "spo_0_ps", "spo_p04_ps", "spo_ps"):
        assert result[name] == pytest.approx(7.0, abs=0.1)
    assert result["charge_per_ps_fc"] == pytest.approx(icp / 2 * 1e3, rel=0.01)


def test_calibration_sets_scale_not_pump_current(tmp_path):
    generate.write_spo(tmp_path, {"p04": {"div_delay": 10e-12, "icp": 350e-6}},
                       calibration={"div_delay": 20e-12, "icp": 350e-6}, icp=350e-6)
    assert figures(tmp_path)["spo_p04_ps"] == pytest.approx(10.0, abs=0.5)


@pytest.mark.parametrize("levels, expected", [
    ({"m04": {"div_delay": 5e-12}, "p04": {"ref_delay": 9e-12}}, -9.0),
    ({"m04": {"ref_delay": 9e-12}, "p04": {"div_delay": 5e-12}}, -9.0),
    ({"m04": {"div_delay": 9e-12}, "p04": {"ref_delay": 5e-12}}, 9.0),
    ({"m04": {"ref_delay": 5e-12}, "p04": {"div_delay": 9e-12}}, 9.0),
])
def test_worst_level_both_orders(tmp_path, levels, expected):
    generate.write_spo(tmp_path, levels)
    assert figures(tmp_path)["spo_ps"] == pytest.approx(expected, abs=0.5)


def test_worst_keeps_sign_in_both_orders():
    assert spo.worst([3.0, -5.0, 1.0]) == -5.0
    assert spo.worst([-5.0, 3.0, 1.0]) == -5.0
    assert spo.worst([1.0, 3.0, -2.0]) == 3.0
    assert spo.worst([-2.0, 1.0, 3.0]) == 3.0


def test_reversed_calibration_fails(tmp_path):
    generate.write_spo(tmp_path, {}, calibration={"ref_delay": 20e-12})
    with pytest.raises(MeasureError, match="positive"):
        figures(tmp_path)


def test_run_ends_too_early(tmp_path):
    generate.write_spo(tmp_path, {"p04": {"stop": 400e-9}})
    with pytest.raises(MeasureError, match="spo_p04.dat: 9 ref edges"):
        figures(tmp_path)


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "measure.spo", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    generate.write_spo(tmp_path, {"p04": {"div_delay": 20e-12}})
    result = run_module(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("spo_ps = 20")


def test_command_fails_on_missing_file(tmp_path):
    generate.write_spo(tmp_path, {})
    (tmp_path / "spo_cal.dat").unlink()
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "spo_cal.dat: file is missing" in result.stderr


def test_command_fails_on_garbled_file(tmp_path):
    generate.write_spo(tmp_path, {})
    shutil.copy(CASES / "garbled_lock.dat", tmp_path / "spo_0.dat")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "spo_0.dat" in result.stderr
