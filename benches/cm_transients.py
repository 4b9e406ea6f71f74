"""Common-mode step and start-up figures of the ac bench"""
import os
import re
import sys
from pathlib import Path

import numpy as np

NODES = ("n1", "n2", "n3", "n4", "out", "rep")
# the deck's step times: the first step, then one a window
FIRST_STEP = 200e-9
WINDOW = 150e-9
# the settled value is the mean of the window's last fifth, which must hold within a tenth of the step
SETTLE_SHARE = 0.2
SETTLE_SPREAD = 0.1
STARTUP_CASES = {1: "supply ramp from 0 V", 2: "nodes held at vdd", 3: "nodes held at 0 V",
                 4: "nodes held at opposite rails"}
STARTUP_END = 30e-6
STARTUP_READ = 1e-6
CM_WINDOW = 0.05
SUPPLY_WINDOW = 0.05
SUPPLY = re.compile(r"^idd_ma\s*=\s*(\S+)\s*$", re.MULTILINE)


class TransientError(ValueError):
    pass


def read_table(text, columns):
    """Rows of a wrdata file with a header line and the given number of columns"""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] == "time":
            continue
        if len(fields) != columns:
            raise TransientError(f"line {number} has {len(fields)} fields, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TransientError(f"line {number} is not numeric: {line.strip()}") from None
    if len(rows) < 2:
        raise TransientError("fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TransientError("a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise TransientError("time runs backwards")
    return data


def hold(data):
    """Largest common-mode excursion of any node from its starting value before the first step"""
    before = data[:, 0] < FIRST_STEP
    if before.sum() < 2:
        raise TransientError("no time points before the first step")
    return float(np.max(np.abs(data[before, 1:] - data[0, 1:])))


def overshoot(time, value, start, length=WINDOW):
    """Step and overshoot in percent of one node's window; no figure where it does not settle or falls"""
    if time[-1] < start + length * (1 - 1e-6):
        raise TransientError(f"the run ends at {time[-1] * 1e9:.0f} ns, before the window from {start * 1e9:.0f} ns")
    before = (time >= start - length * SETTLE_SHARE) & (time < start)
    window = (time >= start) & (time <= start + length)
    tail = (time >= start + length * (1 - SETTLE_SHARE)) & (time <= start + length)
    if before.sum() < 2 or tail.sum() < 2:
        raise TransientError(f"too few time points in the window from {start * 1e9:.0f} ns")
    initial, final = value[before].mean(), value[tail].mean()
    step = final - initial
    if step <= 0:
        raise TransientError(f"the common mode does not rise after the step at {start * 1e9:.0f} ns")
    spread = np.ptp(value[tail])
    if spread > SETTLE_SPREAD * step:
        raise TransientError(f"the common mode still moves by {spread * 1e3:.3f} mV at the end of the window from "
                             f"{start * 1e9:.0f} ns, {spread / step:.0%} of its {step * 1e3:.3f} mV step")
    return step, 100 * (value[window].max() - final) / step


def startup(data, supply_a):
    """Largest common-mode distance from vcm and supply current error over the last microsecond"""
    time = data[:, 0]
    if time[-1] < STARTUP_END * (1 - 1e-6):
        raise TransientError(f"the run ends at {time[-1] * 1e6:.2f} us, before {STARTUP_END * 1e6:g} us")
    last = time >= time[-1] - STARTUP_READ
    if last.sum() < 2:
        raise TransientError("too few time points in the last microsecond")
    distance = float(np.max(np.abs(data[last, 1:7] - data[last, 7:8])))
    error = float(np.max(np.abs(data[last, 8] - supply_a))) / supply_a
    return distance, error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = SUPPLY.findall((folder / "run.log").read_text())
        if len(found) != 1:
            raise TransientError(f"the log holds {len(found)} idd_ma lines, not one")
        supply = float(found[0]) * 1e-3
        if not supply > 0:
            raise TransientError(f"idd_ma reads {found[0]}")

        # common-mode steps
        data = read_table((folder / "cm_step.txt").read_text(), 1 + len(NODES))
        held = hold(data)
        print(f"cm: common modes move at most {held * 1e3:.3f} mV from the operating point before the first step")
        figures = []
        for index, node in enumerate(NODES):
            step, percent = overshoot(data[:, 0], data[:, 1 + index], FIRST_STEP + index * WINDOW)
            print(f"cm: {node} rises {step * 1e3:.3f} mV with {percent:.1f}% overshoot")
            figures.append(percent)

        # node 1 again with the gain cells on, whose CMFB loops join node 1's
        data = read_table((folder / "cm_step_gain.txt").read_text(), 1 + len(NODES))
        held_gain = hold(data)
        print(f"cm: with the gain cells on, common modes move at most {held_gain * 1e3:.3f} mV from the operating "
              "point before the step")
        held = max(held, held_gain)
        step, percent = overshoot(data[:, 0], data[:, 1], FIRST_STEP)
        print(f"cm: n1 with the gain cells on rises {step * 1e3:.3f} mV with {percent:.1f}% overshoot")
        figures.append(percent)

        # start-up
        healthy = 1
        for case, label in STARTUP_CASES.items():
            distance, error = startup(read_table((folder / f"startup_case{case}.txt").read_text(), 9), supply)
            good = distance <= CM_WINDOW and error <= SUPPLY_WINDOW
            healthy = healthy if good else 0
            print(f"startup: {label}: common modes within {distance * 1e3:.2f} mV of vcm, supply current within "
                  f"{error:.2%} of the operating point's, {'held' if good else 'missed'}")
    except (OSError, ValueError) as error:
        print(f"cm_transients: {error}", file=sys.stderr)
        return 1
    print(f"cm_hold_mv = {held * 1e3:.4f}")
    for percent in figures:
        print(f"cm_overshoot_pct = {percent:.2f}")
    print(f"startup_ok = {healthy}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
