"""Synthetic start-up runs with known answers for tests/test_startup.py."""
import numpy as np

from measure import startup

VDD = 1.8
PERIOD = 10e-9
STEP = 25e-12
START = 1.9e-6
DIP = 1e-9


def write(folder, icp=700e-6, gain=1.0, release=2.0e-6, settle=2.2e-6, stop=3.0e-6,
          cm_final=0.0, gate=0.9, lag=1e-9, gate_dip=None, name="startup.dat", columns=None,
          garble=False):
    """One start-up record: the pump fires +lag and -lag pulses on alternate cycles after release.

    The differential pin current carries gain * icp during each pulse, with the sign of the
    pulse. The common mode sits 100 mV low until settle, then at cm_final. With gate_dip, the
    gates sit at gate_dip for the first DIP of every cycle, sampled twenty times as densely.
    """
    edges = np.arange(1.001e-6 + PERIOD / 2, stop, PERIOD)
    time = np.arange(START, stop, STEP)
    if gate_dip is not None:
        dense = [np.arange(edge, edge + DIP, STEP / 20) for edge in edges if edge >= START]
        time = np.unique(np.concatenate([time] + dense))
        time = time[time < stop]
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    differential = np.zeros_like(time)
    for count, edge in enumerate(edges):
        ref[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        other = edge + (lag if count % 2 == 0 else -lag)
        div[(time >= other) & (time < other + PERIOD / 2)] = VDD
        if edge > release:
            start, end = min(edge, other), max(edge, other)
            sign = 1 if other > edge else -1
            differential[(time >= start) & (time < end)] = sign * gain * icp
    hold = np.where(time < release, VDD, 0.0)
    tank = np.full_like(time, 0.9)
    common = np.where(time < settle, 0.9 - 0.1, 0.9 + cm_final)
    vctrlp, vctrln = common + 0.05, common - 0.05
    values = {
        "v(icp)": np.full_like(time, icp * 1e6), "v(vdd)": np.full_like(time, VDD),
        "v(tank)": tank, "v(ref)": ref, "v(div)": div, "v(vctrlp)": vctrlp, "v(vctrln)": vctrln,
        "v(hold)": hold, "i(vmp)": differential / 2, "i(vmn)": -differential / 2,
    }
    gates = np.full_like(time, gate)
    if gate_dip is not None:
        for edge in edges:
            gates[(time >= edge) & (time < edge + DIP)] = gate_dip
    for gate_name in startup.GATES:
        values[gate_name] = gates
    names = startup.COLUMNS if columns is None else columns
    table = np.column_stack([time] + [values[n] for n in names])
    lines = [" ".join(["time"] + names)] + [" ".join(f"{x:.9e}" for x in row) for row in table]
    if garble:
        lines[len(lines) // 2] = "0.1 0.2 nan?"
    (folder / name).write_text("\n".join(lines) + "\n")
