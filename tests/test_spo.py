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


def write(folder, levels=None, **settings):
    generate.write_spo(folder / "spo.dat", levels, settle=spo.SETTLING_CYCLES, measured=spo.MEASURED_CYCLES,
                       calibrated=spo.CALIBRATION_SETTLING_CYCLES + spo.MEASURED_CYCLES,
                       first_settle=spo.FIRST_SETTLING_CYCLES, **settings)


def figures(folder):
    return dict(spo.measure(folder))


def test_even_measured_cycles():
    assert spo.MEASURED_CYCLES % 2 == 0


def test_up_skew_reads_positive(tmp_path):
    write(tmp_path, {"p04": {"skew": 20e-12}})
    result = figures(tmp_path)
    assert result["spo_p04_ps"] == pytest.approx(20.0, abs=0.1)
    assert result["spo_0_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["spo_m04_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["spo_ps"] == pytest.approx(20.0, abs=0.1)


def test_down_skew_reads_negative(tmp_path):
    write(tmp_path, {"m04": {"skew": -20e-12}})
    result = figures(tmp_path)
    assert result["spo_m04_ps"] == pytest.approx(-20.0, abs=0.1)
    assert result["spo_ps"] == pytest.approx(-20.0, abs=0.1)


@pytest.mark.parametrize("icp", [70e-6, 700e-6])
def test_pin_charge_scale(tmp_path, icp):
    write(tmp_path, {name: {"skew": 7e-12} for name in ("m04", "0", "p04")}, icp=icp)
    result = figures(tmp_path)
    for name in ("spo_m04_ps", "spo_0_ps", "spo_p04_ps", "spo_ps"):
        assert result[name] == pytest.approx(7.0, abs=0.05)
    assert result["charge_per_ps_fc"] == pytest.approx(icp * 1e3, rel=0.005)


def test_settling_and_ramp_cycles_are_skipped(tmp_path):
    write(tmp_path, {"0": {"skew": 4e-12}}, settle_error=300e-15)
    result = figures(tmp_path)
    assert result["spo_0_ps"] == pytest.approx(4.0, abs=0.05)
    assert result["spo_m04_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("levels, expected", [
    ({"m04": {"skew": 5e-12}, "p04": {"skew": -9e-12}}, -9.0),
    ({"m04": {"skew": -9e-12}, "p04": {"skew": 5e-12}}, -9.0),
    ({"m04": {"skew": 9e-12}, "p04": {"skew": -5e-12}}, 9.0),
    ({"m04": {"skew": -5e-12}, "p04": {"skew": 9e-12}}, 9.0),
])
def test_worst_level_both_orders(tmp_path, levels, expected):
    write(tmp_path, levels)
    assert figures(tmp_path)["spo_ps"] == pytest.approx(expected, abs=0.1)


def test_worst_keeps_sign_in_both_orders():
    assert spo.worst([3.0, -5.0, 1.0]) == -5.0
    assert spo.worst([-5.0, 3.0, 1.0]) == -5.0
    assert spo.worst([1.0, 3.0, -2.0]) == 3.0
    assert spo.worst([-2.0, 1.0, 3.0]) == 3.0


def test_chopper_ripple_cancels_in_the_offset(tmp_path):
    write(tmp_path, {"0": {"chop": 2.1e-15, "skew": 1e-12}})
    result = figures(tmp_path)
    assert result["ripple_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["spo_0_ps"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(1.4e-15, 2.8e-15), (2.8e-15, 1.4e-15)])
def test_ripple_worst_level_both_orders(tmp_path, first, second):
    write(tmp_path, {"m04": {"chop": first}, "p04": {"chop": second}})
    assert figures(tmp_path)["ripple_ps"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("first, second, expected", [
    (0.3e-3, -0.6e-3, -0.6),
    (-0.6e-3, 0.3e-3, -0.6),
    (0.6e-3, -0.3e-3, 0.6),
])
def test_common_mode_drift_worst_both_orders(tmp_path, first, second, expected):
    write(tmp_path, {"m04": {"drift": first}, "p04": {"drift": second}})
    assert figures(tmp_path)["cm_drift_mv"] == pytest.approx(expected, abs=0.01)


def test_common_mode_drift_over_1_mv_fails(tmp_path):
    write(tmp_path, {"0": {"drift": -1.2e-3}})
    with pytest.raises(MeasureError, match="common mode moves"):
        figures(tmp_path)


@pytest.mark.parametrize("excursion", [0.4, -0.4])
def test_output_out_of_range_fails(tmp_path, excursion):
    write(tmp_path, excursion=excursion)
    with pytest.raises(MeasureError, match=r"outside 0.55 to 1.25 V"):
        figures(tmp_path)


def test_reversed_calibration_fails(tmp_path):
    write(tmp_path, calibration_delay=-20e-12)
    with pytest.raises(MeasureError, match="no cycles at \\+0.0 V with div late"):
        figures(tmp_path)


def test_calibration_of_wrong_size_fails(tmp_path):
    write(tmp_path, calibration_delay=40e-12)
    with pytest.raises(MeasureError, match="40.00 ps late"):
        figures(tmp_path)


def test_negative_calibration_charge_fails(tmp_path):
    write(tmp_path, calibrated_skew=-50e-12)
    with pytest.raises(MeasureError, match="expected a positive charge"):
        figures(tmp_path)


def test_release_missing_fails(tmp_path):
    write(tmp_path, hold_falls=False)
    with pytest.raises(MeasureError, match="never released"):
        figures(tmp_path)


def test_run_too_short_fails(tmp_path):
    plan, cycles = generate.spo_schedule(spo.SETTLING_CYCLES, spo.MEASURED_CYCLES,
                                         spo.CALIBRATION_SETTLING_CYCLES + spo.MEASURED_CYCLES,
                                         spo.FIRST_SETTLING_CYCLES)
    write(tmp_path, cycles=cycles - 1)
    with pytest.raises(MeasureError, match="cycles at \\+0.4 V, needs"):
        figures(tmp_path)


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "measure.spo", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write(tmp_path, {"p04": {"skew": 20e-12}})
    result = run_module(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("spo_ps = 20")
    assert "charge_per_ps_fc = 0.7\n" in result.stdout


def test_command_fails_on_missing_file(tmp_path):
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "spo.dat: file is missing" in result.stderr


def test_command_fails_on_garbled_file(tmp_path):
    write(tmp_path)
    lines = (tmp_path / "spo.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "#", 1)
    (tmp_path / "spo.dat").write_text("\n".join(lines) + "\n")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "spo.dat: line 41 is garbled" in result.stderr


def test_command_fails_on_missing_column(tmp_path):
    write(tmp_path)
    lines = (tmp_path / "spo.dat").read_text().splitlines()
    (tmp_path / "spo.dat").write_text("\n".join(line.rsplit(maxsplit=1)[0] for line in lines) + "\n")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "spo.dat" in result.stderr


def test_first_level_too_short_fails(tmp_path):
    generate.write_spo(tmp_path / "spo.dat", None, settle=spo.SETTLING_CYCLES, measured=spo.MEASURED_CYCLES,
                       calibrated=spo.CALIBRATION_SETTLING_CYCLES + spo.MEASURED_CYCLES,
                       first_settle=spo.FIRST_SETTLING_CYCLES - 1)
    with pytest.raises(MeasureError, match="cycles at -0.4 V, needs"):
        figures(tmp_path)


@pytest.mark.parametrize("levels, expected", [
    ({"m04": {"trend": 0.35e-15}, "p04": {"trend": -0.14e-15}}, 1.0),
    ({"m04": {"trend": -0.14e-15}, "p04": {"trend": 0.35e-15}}, 1.0),
    ({"m04": {"trend": 0.14e-15}, "p04": {"trend": -0.35e-15}}, -1.0),
])
def test_pair_change_reads_charge_still_moving(tmp_path, levels, expected):
    # at 700 uA one ps is 0.7 fC, and a trend of t per cycle moves the pair mean by 2 t. The
    # calibration level has no trend, since a moving level 0 would move the calibration too.
    write(tmp_path, levels)
    result = figures(tmp_path)
    assert result["pair_change_ps"] == pytest.approx(expected, abs=0.02)


def test_pair_change_ignores_steady_chopper_charge(tmp_path):
    write(tmp_path, {"0": {"chop": 50e-15}, "p04": {"chop": -20e-15}})
    assert figures(tmp_path)["pair_change_ps"] == pytest.approx(0.0, abs=0.01)
