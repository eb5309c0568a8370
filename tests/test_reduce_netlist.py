import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import reduce_netlist  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "reduce" / "array.spice"


def devices(lines):
    found = {}
    for line in lines:
        if line[:1] == "X":
            name, nets, model, params = reduce_netlist.parse_device(line)
            found[name] = (nets, model, params)
    return found


def test_parallel_fingers_add():
    merged = devices(reduce_netlist.merge(CASE.read_text().splitlines()))
    nets, model, params = merged["X0"]
    assert "X1" not in merged
    assert params["w"] == pytest.approx(4)
    assert params["nf"] == 2
    # the second finger's source is the first one's drain
    assert params["ad"] == pytest.approx(1.16)
    assert params["as"] == pytest.approx(0.58)
    assert params["pd"] == pytest.approx(9.16)
    assert params["ps"] == pytest.approx(4.58)


def test_other_nets_or_length_stay_apart():
    merged = devices(reduce_netlist.merge(CASE.read_text().splitlines()))
    assert merged["X2"][2]["w"] == pytest.approx(3)
    assert merged["X3"][2]["w"] == pytest.approx(2)
    assert merged["X3"][2]["l"] == pytest.approx(1)


def test_shorted_dummy_dropped_and_mos_capacitor_kept():
    merged = devices(reduce_netlist.merge(CASE.read_text().splitlines()))
    assert "X4" not in merged
    assert merged["X5"][0] == ["vdd", "g", "vdd", "vdd"]
    assert merged["X5"][2]["ad"] == pytest.approx(1000)


def test_resistors_and_capacitors_pass_through():
    lines = reduce_netlist.merge(CASE.read_text().splitlines())
    assert "X6 a b vss sky130_fd_pr__res_high_po_0p35 l=13.75" in lines
    assert "Cw0 a b 1.2e-16" in lines


def test_suffixes():
    assert reduce_netlist.number("2.67934k") == pytest.approx(2679.34)
    assert reduce_netlist.number("3meg") == pytest.approx(3e6)
    assert reduce_netlist.number("5f") == pytest.approx(5e-15)
    with pytest.raises(ValueError):
        reduce_netlist.number("2x")


def test_garbled_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a g s\nX0 a g s s sky130_fd_pr__nfet_01v8 w=two l=0.5\n.ends\n")
    result = subprocess.run([sys.executable, str(Path(reduce_netlist.__file__)), str(bad), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    assert reduce_netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_transistor_with_three_nets_fails():
    with pytest.raises(reduce_netlist.NetlistError):
        reduce_netlist.merge([".subckt t a g", "X0 a g a sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends"])
