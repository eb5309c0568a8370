import numpy as np
import pytest

from cases import generate
from measure import wrdata
from measure.wrdata import MeasureError

NAMES = ["v(a)", "i(vb)"]


def write(path, layout, header):
    time = np.linspace(0, 1e-9, 20)
    generate.write_wrdata(path, time, [time * 2, -time], NAMES, layout, header)
    return time


@pytest.mark.parametrize("layout", ["single", "repeated"])
@pytest.mark.parametrize("header", [True, False])
def test_layouts_read_alike(tmp_path, layout, header):
    time = write(tmp_path / "x.dat", layout, header)
    data = wrdata.read(tmp_path / "x.dat", NAMES)
    assert data["time"] == pytest.approx(time)
    assert data["v(a)"] == pytest.approx(time * 2)
    assert data["i(vb)"] == pytest.approx(-time)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        wrdata.read(tmp_path / "none.dat", NAMES)


def test_wrong_columns(tmp_path):
    write(tmp_path / "x.dat", "single", True)
    with pytest.raises(MeasureError, match="expected"):
        wrdata.read(tmp_path / "x.dat", ["v(a)", "i(vc)"])


def test_nan_rejected(tmp_path):
    path = tmp_path / "x.dat"
    write(path, "single", False)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="NaN"):
        wrdata.read(path, NAMES)


def test_short_file(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("time v(a) i(vb)\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(MeasureError, match="rows"):
        wrdata.read(path, NAMES)


def test_unequal_time_columns(tmp_path):
    path = tmp_path / "x.dat"
    rows = [f"{i}e-12 0 {i + (i == 7)}e-12 0" for i in range(20)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="time columns"):
        wrdata.read(path, NAMES)


def test_extracted_inner_net_names(tmp_path):
    time = np.linspace(0, 1e-9, 20)
    generate.write_wrdata(tmp_path / "x.dat", time, [time * 3, time], ["v(xcore.xout_oa)", "v(xcore.xout_ob)"],
                          "single", True)
    data = wrdata.read(tmp_path / "x.dat", ["v(xcore.xout.oa)", "v(xcore.xout.ob)"])
    assert data["v(xcore.xout.oa)"] == pytest.approx(time * 3)
    assert data["v(xcore.xout.ob)"] == pytest.approx(time)


def test_extracted_names_still_checked(tmp_path):
    time = np.linspace(0, 1e-9, 20)
    generate.write_wrdata(tmp_path / "x.dat", time, [time * 3, time], ["v(xcore.xout_ob)", "v(xcore.xout_oa)"],
                          "single", True)
    with pytest.raises(MeasureError, match="columns"):
        wrdata.read(tmp_path / "x.dat", ["v(xcore.xout.oa)", "v(xcore.xout.ob)"])
