import pytest

from cases import startup_case
from measure import startup
from measure.wrdata import MeasureError


def figures(folder):
    return dict(startup.measure(folder))


def test_known_settling(tmp_path):
    startup_case.write(tmp_path, settle=2.3e-6)
    result = figures(tmp_path)
    assert result["release_us"] == pytest.approx(2.0, abs=0.01)
    assert result["settle_us"] == pytest.approx(2.3, abs=0.025)
    assert result["icp_err_pct"] == pytest.approx(0.0, abs=1.0)


def test_settles_at_release_when_common_mode_is_early(tmp_path):
    startup_case.write(tmp_path, release=2.2e-6, settle=1.5e-6)
    assert figures(tmp_path)["settle_us"] == pytest.approx(2.2, abs=0.025)


@pytest.mark.parametrize("icp", [70e-6, 700e-6])
def test_pump_current_scale(tmp_path, icp):
    startup_case.write(tmp_path, icp=icp, gain=1.05)
    assert figures(tmp_path)["icp_err_pct"] == pytest.approx(5.0, abs=1.0)


def test_half_current_fails(tmp_path):
    startup_case.write(tmp_path, gain=0.5)
    with pytest.raises(MeasureError, match="not settled"):
        startup.measure(tmp_path)


def test_reversed_pump_fails(tmp_path):
    startup_case.write(tmp_path, gain=-1.0)
    with pytest.raises(MeasureError, match="not settled"):
        startup.measure(tmp_path)


def test_common_mode_error_fails(tmp_path):
    startup_case.write(tmp_path, cm_final=0.03)
    with pytest.raises(MeasureError, match="not settled"):
        startup.measure(tmp_path)


@pytest.mark.parametrize("gate", [0.05, 1.75])
def test_regulator_at_a_rail_fails(tmp_path, gate):
    startup_case.write(tmp_path, gate=gate)
    with pytest.raises(MeasureError, match="not settled"):
        startup.measure(tmp_path)


def test_gates_are_time_averages(tmp_path):
    startup_case.write(tmp_path, gate=0.9, gate_dip=0.4)
    result = figures(tmp_path)
    assert result["gate_min_v"] == pytest.approx(0.85, abs=0.002)
    assert result["gate_max_v"] == pytest.approx(0.85, abs=0.002)


def test_never_released_fails(tmp_path):
    startup_case.write(tmp_path, release=3.5e-6, stop=3.0e-6)
    with pytest.raises(MeasureError, match="never released"):
        startup.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        startup.measure(tmp_path)


def test_missing_column_fails(tmp_path):
    startup_case.write(tmp_path, columns=startup.COLUMNS[:-1])
    with pytest.raises(MeasureError):
        startup.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    startup_case.write(tmp_path, garble=True)
    with pytest.raises(MeasureError, match="garbled"):
        startup.measure(tmp_path)
