#!/usr/bin/env python3
"""Synthetic wrdata files with known answers for the measurement tests.

Run as `python3 tests/cases/generate.py FOLDER` to write one locking run and one
spo run for inspection.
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
    amplitudes = np.broadcast_to(amplitude, np.shape(starts))
    for start, width, height in sorted(zip(starts, widths, amplitudes)):
        times += [start, start + ramp, start + ramp + width, start + 2 * ramp + width]
        values += [0.0, height, height, 0.0]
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
               layout="single", hold=None, first_ref=0.0):
    ref_rises = reference_edges(stop)
    ref_rises = ref_rises[ref_rises >= first_ref]
    div_rises = np.asarray(div_rises)
    div_falls = div_rises + PERIOD / 2 if div_falls is None else np.asarray(div_falls)
    ref = pwl_clock(ref_rises, ref_rises + PERIOD / 2)
    div = pwl_clock(div_rises, div_falls)
    if hold is None:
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


# spo runs

SPO_NAMES = ["ipin", "v(vctrlp)", "v(vctrln)", "v(ref)", "v(div)", "v(hold)", "v(vdd)"]
SPO_LEVELS = [("m04", -0.4), ("0", 0.0), ("p04", 0.4)]
SPO_RELEASE = 5.05e-9


def spo_schedule(settle=8, measured=4, calibrated=6, first_settle=None, ramp=2):
    """Cycle plan of the spo bench: (first cycle, level name, calibrated) per run of cycles.

    Every level after the first starts with ramp cycles, which the plan gives as level None.
    The first level settles over first_settle cycles, by default settle.
    """
    first_settle = settle if first_settle is None else first_settle
    plan = [(1, "m04", False)]
    cycle = 1 + first_settle + measured
    plan += [(cycle, None, False), (cycle + ramp, "0", False)]
    cycle += ramp + settle + measured
    plan.append((cycle, "0", True))
    cycle += calibrated
    plan += [(cycle, None, False), (cycle + ramp, "p04", False)]
    return plan, cycle + ramp + settle + measured


def write_spo(path, levels=None, icp=700e-6, settle=8, measured=4, calibrated=6, first_settle=None, ramp=2,
              cycles=None, calibration_delay=20e-12, calibrated_skew=0.0, overlap=250e-12,
              settle_error=30e-15, hold_falls=True, excursion=None, layout="single"):
    """One spo run with the pin current Ip - In, as the bench writes it.

    levels maps m04, 0 and p04 to their settings: skew (s) widens every up pulse when positive
    and every down pulse when negative, chop (C) is the chopper charge that alternates in sign
    at every falling ref edge, drift (V) is the common-mode change across the measured cycles,
    trend (C) is a charge that grows by that much with every in-phase cycle of the level.
    calibrated_skew adds to the skew of the calibrated cycles alone. Settling cycles carry
    settle_error each, which the measurement must skip. excursion moves both outputs by that
    many volts for 1 ns in the last measured cycle of level 0.
    """
    levels = levels or {}
    plan, stop_cycle = spo_schedule(settle, measured, calibrated, first_settle, ramp)
    first_settle = settle if first_settle is None else first_settle
    if cycles is not None:
        stop_cycle = cycles
    values = dict(SPO_LEVELS)
    clock = np.arange(stop_cycle) * PERIOD + 1e-9
    stop = stop_cycle * PERIOD

    def run_of(cycle):
        return [entry for entry in plan if entry[0] <= max(cycle, 1)][-1]

    up_starts, up_widths, down_starts, down_widths = [], [], [], []
    extra_starts, extra_charges = [], []
    div_rises = clock.copy()
    level_times, level_values = [0.0], [values["m04"]]
    cm_times, cm_values = [0.0], [0.9]
    common = 0.9
    for cycle, edge in enumerate(clock):
        first, name, late = run_of(cycle)
        if late:
            div_rises[cycle] += calibration_delay
        if cycle == 0:
            continue
        setting = levels.get(name or "0", {})
        if name is None:
            if first == cycle:
                following = run_of(cycle + ramp)[1]
                level_times += [edge + 1e-9, edge + ramp * PERIOD - 4e-9]
                level_values += [level_values[-1], values[following]]
            extra_starts.append(edge + 1e-9)
            extra_charges.append(-400e-15 / ramp)
            continue
        skew = setting.get("skew", 0.0) + (calibrated_skew if late else 0.0)
        reset = max(edge, div_rises[cycle]) + overlap
        up_starts.append(edge)
        up_widths.append(reset - edge + max(skew, 0.0))
        down_starts.append(div_rises[cycle])
        down_widths.append(reset - div_rises[cycle] + max(-skew, 0.0))
        chop = setting.get("chop", 0.0)
        extra_starts.append(edge + PERIOD / 2)
        trend = 0.0 if late else setting.get("trend", 0.0) * (cycle - first)
        extra_charges.append((chop if cycle % 2 else -chop) + trend)
        if not late and cycle - first < (first_settle if first == 1 else settle):
            extra_starts.append(edge + 3e-9)
            extra_charges.append(settle_error)
        slope = setting.get("drift", 0.0) / (measured * PERIOD)
        common += slope * PERIOD
        cm_times.append(edge + PERIOD * 0.75)
        cm_values.append(common)

    ramp = 20e-12
    up = pwl_pulse_train(up_starts, np.array(up_widths) - ramp, icp)
    down = pwl_pulse_train(down_starts, np.array(down_widths) - ramp, -icp)
    extra = pwl_pulse_train(extra_starts, np.zeros(len(extra_starts)), np.array(extra_charges) / 50e-12,
                            ramp=50e-12)
    level = (np.array(level_times), np.array(level_values))
    cm = (np.array(cm_times), np.array(cm_values))
    ref = pwl_clock(clock, clock + PERIOD / 2)
    div = pwl_clock(div_rises, div_rises + PERIOD / 2)
    hold = pwl_step_down(SPO_RELEASE) if hold_falls else (np.array([0.0]), np.array([VDD]))
    vdd = (np.array([0.0]), np.array([VDD]))

    bump = (np.array([0.0]), np.array([0.0]))
    if excursion is not None:
        edge = clock[plan[2][0] + settle + measured - 1]
        bump = (edge + np.array([0.0, 6e-9, 6.1e-9, 6.9e-9, 7e-9]), np.array([0.0, 0.0, 1.0, 1.0, 0.0]))
    time, (up_i, down_i, extra_i, level_v, cm_v, ref_v, div_v, hold_v, vdd_v, bump_v) = sample(
        [up, down, extra, level, cm, ref, div, hold, vdd, bump], stop)
    current = up_i + down_i + extra_i
    positive = cm_v + level_v / 2
    negative = cm_v - level_v / 2
    if excursion is not None:
        positive += bump_v * excursion
        negative += bump_v * excursion
    write_wrdata(path, time, [current, positive, negative, ref_v, div_v, hold_v, vdd_v], SPO_NAMES, layout)


# common-mode recovery runs

RECOVER_NAMES = ["v(vctrlp)", "v(vctrln)", "v(tank)"]


def write_recover(path, start=0.0, tank=0.9, tau=0.2e-6, ring=0.0, stop=3e-6, differential=0.1,
                  points=3001, layout="single"):
    """Common mode relaxing from start to tank with time constant tau.

    ring adds a cosine of that period with the same decay. Without ringing the common mode
    is back within 25 mV of tank at tau * ln(|start - tank| / 25 mV).
    """
    time = np.linspace(0, stop, points)
    decay = np.exp(-time / tau)
    shape = decay * np.cos(2 * np.pi * time / ring) if ring else decay
    common = tank + (start - tank) * shape
    write_wrdata(path, time, [common + differential / 2, common - differential / 2, np.full(points, tank)],
                 RECOVER_NAMES, layout)


# chopper runs

CHOPPER_NAMES = ["i(vlevel)", "v(chop)", "v(vctrlp)", "v(vctrln)"]


def write_chopper(path, icp=700e-6, residual=0.0, ripple=0.0, exchange=0.0, cycles=24, drift=0.0,
                  toggle=True, common=0.9, common_slope=0.0, level=0.0, layout="single"):
    """Floating-source current of a chopped pump, which carries (Ip - In)/2, and its outputs.

    residual and ripple are in seconds of pump current: every cycle carries icp/2 * residual,
    and alternate cycles add and take icp/2 * ripple. drift (s per cycle) makes the residual
    grow through the run. Each chopper edge adds a spike of exchange (C) in alternating sign.
    The outputs sit level apart about a common mode that moves by common_slope (V/s).
    """
    edges_at = 6e-9 + np.arange(cycles + 1) * PERIOD
    levels = np.where(np.arange(cycles + 1) % 2 == 0, 0.0, VDD) if toggle else np.zeros(cycles + 1)
    times, values = [0.0], [VDD if toggle else 0.0]
    for edge, high in zip(edges_at, levels):
        times += [edge - EDGE / 2, edge + EDGE / 2]
        values += [values[-1], high]
    chop = (np.array(times), np.array(values))

    starts, charges = [], []
    for index, edge in enumerate(edges_at[:-1]):
        sign = 1.0 if index % 2 else -1.0
        starts += [edge + 0.2e-9, edge + 4e-9]
        charges += [sign * exchange, icp / 2 * (residual + drift * index + sign * ripple)]
    current = pwl_pulse_train(starts, np.full(len(starts), 0.5e-9), np.array(charges) / 0.52e-9)
    stop = edges_at[-1] + 1e-9
    time, (current_i, chop_v) = sample([current, chop], stop)
    middle = common + common_slope * time
    columns = [current_i, chop_v, middle + level / 2, middle - level / 2]
    write_wrdata(path, time, columns, CHOPPER_NAMES, layout)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: generate.py FOLDER")
    out = Path(sys.argv[1])
    (out / "lock").mkdir(parents=True, exist_ok=True)
    (out / "spo").mkdir(parents=True, exist_ok=True)
    write_lock(out / "lock" / "lock.dat", locking_div_edges(1.2e-6))
    write_spo(out / "spo" / "spo.dat", {"p04": {"skew": 20e-12}})
