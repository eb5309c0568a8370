from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"


def body(name):
    """The include and instance lines of a core netlist, without comments and loads."""
    lines = []
    for line in (CELLS / name).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("*") and not line.lower().startswith("cw"):
            lines.append(line)
    return lines


def test_estimated_core_wires_the_drawn_core():
    assert body("core_estimated.spice") == body("core.spice")


def test_estimated_core_has_loads_and_drawn_core_has_none():
    estimated = (CELLS / "core_estimated.spice").read_text().lower()
    drawn = (CELLS / "core.spice").read_text().lower()
    assert "\ncwfp fp vss" in estimated
    assert "\ncw" not in drawn
