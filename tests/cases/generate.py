#!/usr/bin/env python3
"""Synthetic wrdata files with known answers for the measurement tests.

Run as `python3 tests/cases/generate.py FOLDER` to write one locking run and one
set of spo passes for inspection.
"""
import sys
from pathlib import Path

import numpy as np

VDD = 1.8
PERIOD = 10e-9
EDGE = 100e-12


def pwl_clock(rises, falls, edge=EDGE, vdd=VDD):
    """Breakpoints of a clock whose vdd/2 crossings are at the given times."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    times, values = [0.0], [0.0]
    level = 0.0
    for t, high in events:
        target = vdd if high else 0.0
        times += [t - edge / 2, t + edge / 2]
        values += [level, target]
        level = target
    return np.array(times), np.array(values)


def pwl_step_down(time, edge=EDGE, vdd=VDD):
    return np.array([0.0, time - edge / 2, time + edge / 2]), np.array([vdd, vdd, 0.0])


def pwl_pulse_train(starts, widths, amplitude, ramp=20e-12):
    times, values = [0.0], [0.0]
    for start, width in zip(starts, widths):
        times += [start, start + ramp, start + ramp + width, start + 2 * ramp + width]
        values += [0.0, amplitude, amplitude, 0.0]
    return np.array(times), np.array(values)


def sample(signals, stop):
    """Evaluate PWL signals on the union of their breakpoints, as a simulator would."""
    grid = np.unique(np.concatenate([t for t, _ in signals] + [[0.0, stop]]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    return grid, [np.interp(grid, t, v) for t, v in signals]


def write_wrdata(path, time, columns, names, layout="single", header=True):
    path = Path(path)
    lines = []
    if layout == "single":
        if header:
            lines.append(" ".join(["time"] + names))
        table = np.column_stack([time] + columns)
    else:
        if header:
            lines.append(" ".join(word for name in names for word in ("time", name)))
        table = np.column_stack([part for column in columns for part in (time, column)])
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# lock runs

LOCK_NAMES = ["v(ref)", "v(div)", "v(xdut.hold)", "v(vdd)"]
RELEASE = 700.05e-9


def reference_edges(stop, period=PERIOD):
    return np.arange(period / 2 + 0.05e-9, stop, period) - period / 2


def write_lock(path, div_rises, div_falls=None, stop=4.5e-6, release=RELEASE, hold_falls=True,
               layout="single"):
    ref_rises = reference_edges(stop)
    div_rises = np.asarray(div_rises)
    div_falls = div_rises + PERIOD / 2 if div_falls is None else np.asarray(div_falls)
    ref = pwl_clock(ref_rises, ref_rises + PERIOD / 2)
    div = pwl_clock(div_rises, div_falls)
    hold = pwl_step_down(release) if hold_falls else (np.array([0.0]), np.array([VDD]))
    vdd = (np.array([0.0]), np.array([VDD]))
    time, columns = sample([ref, div, hold, vdd], stop)
    write_wrdata(path, time, columns, LOCK_NAMES, layout)


def locking_div_edges(lock_after, final_error=3e-12, stop=4.5e-6, release=RELEASE):
    """div edges whose error is large until lock_after past release, then small."""
    ref_rises = reference_edges(stop + PERIOD)
    errors = np.full(len(ref_rises), final_error)
    since = ref_rises - release
    ringing = since <= lock_after + 1e-12
    phase = np.arange(np.count_nonzero(ringing)) * 0.3
    errors[ringing] = 400e-12 * np.cos(phase) + 60e-12 * np.sign(np.cos(phase))
    errors[ringing & (np.abs(since - lock_after) < 1e-12)] = 60e-12
    settling = (since > lock_after + 1e-12) & (since < lock_after + 0.3e-6)
    errors[settling] = final_error + 30e-12 * np.exp(-(since[settling] - lock_after) / 0.1e-6)
    return ref_rises + errors


# spo passes

SPO_NAMES = ["i(vlevel)", "v(ref)", "v(hold)", "v(vdd)"]


def write_spo_pass(path, icp=700e-6, div_delay=0.0, ref_delay=0.0, up_excess=0.0,
                   chop_charge=2e-15, release=300.05e-9, stop=450e-9, overlap=250e-12,
                   layout="single"):
    """One spo pass: pump current through the floating source, which carries (Ip - In)/2.

    Up and down pulses last from their own edge until the later edge plus the overlap.
    up_excess widens every up pulse alone. The chopper adds a charge of alternating sign
    at every falling ref edge.
    """
    clock = reference_edges(stop)
    comparisons = clock[clock > release]
    ref_rises = comparisons + ref_delay
    div_rises = comparisons + div_delay
    resets = np.maximum(ref_rises, div_rises) + overlap
    up = pwl_pulse_train(ref_rises, resets - ref_rises + up_excess, icp / 2)
    down = pwl_pulse_train(div_rises, resets - div_rises, -icp / 2)
    chop_times = clock + PERIOD / 2
    chop_signs = np.where(np.arange(len(clock)) % 2 == 0, 1.0, -1.0)
    chop = pwl_pulse_train(chop_times, np.zeros(len(clock)), 1.0, ramp=50e-12)
    ref = pwl_clock(clock + ref_delay, clock + ref_delay + PERIOD / 2)
    hold = pwl_step_down(release)
    vdd = (np.array([0.0]), np.array([VDD]))

    time, (up_i, down_i, chop_shape, ref_v, hold_v, vdd_v) = sample([up, down, chop, ref, hold, vdd], stop)
    sign = np.interp(time, chop_times, chop_signs)
    sign = np.where(sign >= 0, 1.0, -1.0)
    current = up_i + down_i + chop_shape * sign * chop_charge / 50e-12
    write_wrdata(path, time, [current, ref_v, hold_v, vdd_v], SPO_NAMES, layout)


def write_spo(folder, levels, calibration=None, **common):
    """levels maps m04, 0 and p04 to the keyword arguments of their pass."""
    folder = Path(folder)
    files = {"m04": "spo_m04.dat", "0": "spo_0.dat", "p04": "spo_p04.dat"}
    for name, filename in files.items():
        write_spo_pass(folder / filename, **{**common, **levels.get(name, {})})
    if calibration is None:
        calibration = {**levels.get("0", {})}
        calibration["div_delay"] = calibration.get("div_delay", 0.0) + 20e-12
    write_spo_pass(folder / "spo_cal.dat", **{**common, **calibration})


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: generate.py FOLDER")
    out = Path(sys.argv[1])
    (out / "lock").mkdir(parents=True, exist_ok=True)
    (out / "spo").mkdir(parents=True, exist_ok=True)
    write_lock(out / "lock" / "lock.dat", locking_div_edges(1.2e-6))
    write_spo(out / "spo", {"p04": {"div_delay": 20e-12}})
