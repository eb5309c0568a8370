import subprocess
import sys
from pathlib import Path

import pytest

from cases import generate
from measure import chopper
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def figures(folder, icp=700e-6):
    return dict(chopper.measure(folder, icp))


@pytest.mark.parametrize("icp", [70e-6, 700e-6])
def test_residual_and_ripple(tmp_path, icp):
    generate.write_chopper(tmp_path / "chopper.dat", icp=icp, residual=3e-12, ripple=5e-12)
    result = figures(tmp_path, icp)
    assert result["chop_residual_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["chop_ripple_ps"] == pytest.approx(5.0, abs=0.01)


def test_negative_residual_keeps_its_sign(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat", residual=-2e-12, ripple=1e-12)
    result = figures(tmp_path)
    assert result["chop_residual_ps"] == pytest.approx(-2.0, abs=0.01)
    assert result["chop_ripple_ps"] == pytest.approx(1.0, abs=0.01)


def test_exchange_spikes_cancel_in_pairs(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat", residual=1e-12, exchange=7e-15)
    result = figures(tmp_path)
    assert result["chop_residual_ps"] == pytest.approx(1.0, abs=0.01)
    assert result["chop_ripple_ps"] == pytest.approx(20.0, abs=0.01)


def test_drifting_run_fails(tmp_path):
    # the halves of the measured cycles lie two cycles apart
    generate.write_chopper(tmp_path / "chopper.dat", residual=1e-12, drift=0.15e-12)
    with pytest.raises(MeasureError, match="not settled"):
        figures(tmp_path)


def test_common_mode_drift_is_reported(tmp_path):
    # four cycles of 10 ns at -5 V/ms
    generate.write_chopper(tmp_path / "chopper.dat", residual=1e-12, common_slope=-5e3)
    result = figures(tmp_path)
    assert result["cm_drift_mv"] == pytest.approx(-0.2, abs=0.001)
    assert result["chop_residual_ps"] == pytest.approx(1.0, abs=0.01)


def test_moving_common_mode_fails(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat", residual=1e-12, common_slope=3e4)
    with pytest.raises(MeasureError, match="common mode moves 1.2 mV"):
        figures(tmp_path)


def test_output_outside_its_range_fails(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat", common=0.8, level=0.6)
    with pytest.raises(MeasureError, match="v\\(vctrln\\) spans 0.500"):
        figures(tmp_path)


def test_short_run_fails(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat", cycles=6)
    with pytest.raises(MeasureError, match="5 whole cycles, needs 6"):
        figures(tmp_path)


def test_two_settling_cycles_are_left_out(tmp_path):
    # six whole windows, of which the last four are measured, at 0.05 ps more per cycle
    generate.write_chopper(tmp_path / "chopper.dat", cycles=7, residual=2e-12, drift=0.05e-12)
    assert figures(tmp_path)["chop_residual_ps"] == pytest.approx(2.0 + 0.05 * 3.5, abs=0.01)


def test_parked_chopper_fails(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat", toggle=False)
    with pytest.raises(MeasureError, match="does not toggle"):
        figures(tmp_path)


def run_module(folder, *arguments, icp_env=None):
    environment = {key: value for key, value in __import__("os").environ.items() if key != "SIGNOFF_ICP_UA"}
    if icp_env is not None:
        environment["SIGNOFF_ICP_UA"] = icp_env
    return subprocess.run([sys.executable, "-m", "measure.chopper", str(folder), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_command_takes_icp_from_the_command_line(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat", icp=70e-6, residual=4e-12)
    result = run_module(tmp_path, "--icp-ua", "70", icp_env="700")
    assert result.returncode == 0
    assert "chop_residual_ps = 4\n" in result.stdout


def test_command_takes_icp_from_the_environment(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat", icp=70e-6, residual=4e-12)
    result = run_module(tmp_path, icp_env="70")
    assert result.returncode == 0
    assert "chop_residual_ps = 4\n" in result.stdout


def test_command_fails_without_icp(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no pump current" in result.stderr


def test_command_fails_on_missing_file(tmp_path):
    result = run_module(tmp_path, "--icp-ua", "700")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "chopper.dat: file is missing" in result.stderr


def test_command_fails_on_garbled_file(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat")
    path = tmp_path / "chopper.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "?", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_module(tmp_path, "--icp-ua", "700")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "chopper.dat: line 31 is garbled" in result.stderr


def test_command_fails_on_missing_column(tmp_path):
    generate.write_chopper(tmp_path / "chopper.dat")
    path = tmp_path / "chopper.dat"
    path.write_text("\n".join(line.rsplit(maxsplit=1)[0] for line in path.read_text().splitlines()) + "\n")
    result = run_module(tmp_path, "--icp-ua", "700")
    assert result.returncode != 0
    assert "chopper.dat: 4 columns, expected 4 vectors" in result.stderr
