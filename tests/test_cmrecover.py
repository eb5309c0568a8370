import math
import subprocess
import sys
from pathlib import Path

import pytest

from cases import generate
from measure import cmrecover
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def write_all(folder, starts=None, **settings):
    starts = starts or {"zero_low": 0.0, "zero_high": 0.0, "vdd_low": 1.8, "vdd_high": 1.8}
    for case in cmrecover.CASES:
        generate.write_recover(folder / cmrecover.file_name(case), start=starts[case], **settings.get(case, {}))


def figures(folder):
    return dict(cmrecover.measure(folder))


def test_exponential_recovery(tmp_path):
    write_all(tmp_path, {"zero_low": 0.0, "zero_high": 0.5, "vdd_low": 1.8, "vdd_high": 1.0})
    result = figures(tmp_path)
    assert result["settle_zero_low_us"] == pytest.approx(0.2 * math.log(0.9 / 0.025), abs=0.002)
    assert result["settle_zero_high_us"] == pytest.approx(0.2 * math.log(0.4 / 0.025), abs=0.002)
    assert result["settle_vdd_high_us"] == pytest.approx(0.2 * math.log(0.1 / 0.025), abs=0.002)
    assert result["settle_us"] == pytest.approx(0.2 * math.log(0.9 / 0.025), abs=0.002)


def test_last_excursion_counts_not_the_first(tmp_path):
    write_all(tmp_path, **{case: {"ring": 0.4e-6} for case in cmrecover.CASES})
    result = figures(tmp_path)
    assert result["settle_zero_low_us"] > 0.2 * math.log(0.9 / 0.025) - 0.2
    assert result["settle_zero_low_us"] == pytest.approx(result["settle_vdd_low_us"], abs=0.002)


@pytest.mark.parametrize("slow", cmrecover.CASES)
def test_worst_case_in_every_position(tmp_path, slow):
    write_all(tmp_path, **{slow: {"tau": 0.5e-6}})
    result = figures(tmp_path)
    assert result["settle_us"] == pytest.approx(0.5 * math.log(0.9 / 0.025), abs=0.005)
    assert result[f"settle_{slow}_us"] == result["settle_us"]


def test_not_settled_at_the_end_fails(tmp_path):
    write_all(tmp_path, vdd_high={"tau": 1e-6})
    with pytest.raises(MeasureError, match="recover_vdd_high.dat: the common mode is still"):
        figures(tmp_path)


def test_start_inside_the_band_fails(tmp_path):
    write_all(tmp_path, {"zero_low": 0.0, "zero_high": 0.91, "vdd_low": 1.8, "vdd_high": 1.8})
    with pytest.raises(MeasureError, match="recover_zero_high.dat: the common mode never leaves"):
        figures(tmp_path)


def test_missing_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "recover_vdd_low.dat").unlink()
    with pytest.raises(MeasureError, match="recover_vdd_low.dat: file is missing"):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "recover_zero_high.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(maxsplit=1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="recover_zero_high.dat: 3 columns"):
        figures(tmp_path)


def test_renamed_column_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "recover_zero_low.dat"
    path.write_text(path.read_text().replace("v(tank)", "v(vtank)", 1))
    with pytest.raises(MeasureError, match="recover_zero_low.dat: columns"):
        figures(tmp_path)


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "measure.cmrecover", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_all(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[-1] == "settle_us = 0.716704"
    assert len(lines) == len(cmrecover.CASES) + 1


def test_command_fails_on_garbled_file(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "recover_vdd_high.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20] + "x" + lines[100][21:]
    path.write_text("\n".join(lines) + "\n")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "recover_vdd_high.dat: line 101 is garbled" in result.stderr
