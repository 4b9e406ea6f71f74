"""Common-mode step and start-up reader of the ac bench"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest


@pytest.fixture(scope="module")
def cm(root):
    sys.path.insert(0, str(root / "benches"))
    import cm_transients
    return cm_transients


def damped_step(time, start, step, overshoot):
    """Second-order step response whose peak overshoot is the given share"""
    zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    omega = 2 * math.pi * 100e6
    t = np.clip(time - start, 0, None)
    shape = 1 - np.exp(-zeta * omega * t) * (np.cos(omega * math.sqrt(1 - zeta ** 2) * t)
                                             + zeta / math.sqrt(1 - zeta ** 2) * np.sin(omega * math.sqrt(1 - zeta ** 2) * t))
    return step * shape


def step_table(cm, shares, wobble=None):
    """Every node stepped in its own window, from 0.9 V"""
    time = np.arange(0, cm.FIRST_STEP + len(cm.NODES) * cm.WINDOW + 1e-12, 0.05e-9)
    columns = [time]
    for index, share in enumerate(shares):
        start = cm.FIRST_STEP + index * cm.WINDOW
        value = 0.9 + damped_step(time, start, 0.02, share)
        if wobble is not None and index == wobble:
            value = value + 0.005 * np.sin(2 * math.pi * 55e6 * time) * (time > start)
        columns.append(value)
    return np.column_stack(columns)


def text(data, header):
    return " " + " ".join(header) + "\n" + "".join(" " + " ".join(f"{v:.9e}" for v in row) + "\n" for row in data)


@pytest.mark.parametrize("share", [0.19, 0.21])
def test_overshoot_either_side_of_20_percent(cm, share):
    data = step_table(cm, [share] * 6)
    step, percent = cm.overshoot(data[:, 0], data[:, 1], cm.FIRST_STEP)
    print(f"{share:.0%} overshoot reads {percent:.2f}% on a {step * 1e3:.2f} mV step")
    assert percent == pytest.approx(100 * share, abs=0.1)
    assert (percent > 20) == (share > 0.2)


def test_node_in_a_limit_cycle_gives_no_figure(cm):
    data = step_table(cm, [0.1] * 6, wobble=2)
    with pytest.raises(cm.TransientError, match="still moves"):
        cm.overshoot(data[:, 0], data[:, 3], cm.FIRST_STEP + 2 * cm.WINDOW)


def test_falling_common_mode_gives_no_figure(cm):
    data = step_table(cm, [0.1] * 6)
    with pytest.raises(cm.TransientError, match="does not rise"):
        cm.overshoot(data[:, 0], 1.8 - data[:, 1], cm.FIRST_STEP)


def test_run_ending_inside_a_window_gives_no_figure(cm):
    data = step_table(cm, [0.1] * 6)
    short = data[data[:, 0] < cm.FIRST_STEP + 5.5 * cm.WINDOW]
    with pytest.raises(cm.TransientError, match="before the window"):
        cm.overshoot(short[:, 0], short[:, 6], cm.FIRST_STEP + 5 * cm.WINDOW)


@pytest.mark.parametrize("order", [0, 1])
def test_hold_is_the_largest_excursion_of_any_node(cm, order):
    data = step_table(cm, [0.1] * 6)
    early = data[:, 0] < cm.FIRST_STEP
    data[early, 2] += np.where(data[early, 0] > 50e-9, [0.004, 0.006][order], 0)
    data[early, 5] += np.where(data[early, 0] > 80e-9, [0.006, 0.004][order], 0)
    assert cm.hold(data) == pytest.approx(0.006)


def startup_table(cm, distance, supply_error, supply=340e-6, end=None):
    time = np.linspace(0, end or cm.STARTUP_END, 3001)
    vcm = np.full_like(time, 0.93)
    nodes = [vcm + (distance if index == 3 else 0.001) for index in range(6)]
    return np.column_stack([time] + nodes + [vcm, np.full_like(time, supply * (1 + supply_error))])


@pytest.mark.parametrize("distance, supply_error, held", [
    (0.049, 0.0, True), (0.051, 0.0, False), (-0.051, 0.0, False),
    (0.0, 0.049, True), (0.0, 0.051, False), (0.0, -0.051, False)])
def test_startup_just_either_side_of_its_limits(cm, distance, supply_error, held):
    found, error = cm.startup(startup_table(cm, distance, supply_error), 340e-6)
    print(f"{distance * 1e3:+.0f} mV and {supply_error:+.1%} read {found * 1e3:.1f} mV and {error:.2%}")
    assert (found <= cm.CM_WINDOW and error <= cm.SUPPLY_WINDOW) == held


def test_startup_run_that_ends_early_gives_no_figure(cm):
    with pytest.raises(cm.TransientError, match="before"):
        cm.startup(startup_table(cm, 0.0, 0.0, end=20e-6), 340e-6)


@pytest.mark.parametrize("bad", ["", " time a\n 0 1\n", " 0 1 2\n 1e-9 x 2\n", " 0 1 2\n 1e-9 nan 2\n",
                                 " 1e-9 1 2\n 0 1 2\n", " 0 1 2\n 1e-9 1\n"])
def test_garbled_table_fails(cm, bad):
    with pytest.raises(cm.TransientError):
        cm.read_table(bad, 3)


def gain_table(cm, share, hold_mv=0.0):
    """Node 1 stepped once more, with the gain cells on; hold_mv moves node 3 before the step"""
    data = step_table(cm, [share] + [0.1] * 5)
    data = data[data[:, 0] <= cm.FIRST_STEP + cm.WINDOW + 10e-9].copy()
    data[:, 2:] = 0.9
    early = data[:, 0] < cm.FIRST_STEP
    data[early, 3] += np.where(data[early, 0] > 50e-9, hold_mv * 1e-3, 0)
    return data


def write_run(cm, folder, drop=None, log="idd_ma = 0.34\n", gain_share=0.07, gain_hold_mv=0.0):
    names = ["time"] + [f"cm{i}" for i in range(1, 7)]
    (folder / "cm_step.txt").write_text(text(step_table(cm, [0.05, 0.08, 0.1, 0.12, 0.15, 0.18]), names))
    (folder / "cm_step_gain.txt").write_text(text(gain_table(cm, gain_share, gain_hold_mv), names))
    for case in range(1, 5):
        (folder / f"startup_case{case}.txt").write_text(text(startup_table(cm, 0.002, 0.01), names + ["v", "i"]))
    (folder / "run.log").write_text(log)
    if drop:
        (folder / drop).unlink()


def run_post(root, folder):
    return subprocess.run([sys.executable, str(root / "benches" / "cm_transients.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_post_prints_every_node_and_start_up(cm, root, tmp_path):
    write_run(cm, tmp_path)
    result = run_post(root, tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figures = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("cm_overshoot_pct")]
    assert figures == pytest.approx([5, 8, 10, 12, 15, 18, 7], abs=0.1)
    assert "startup_ok = 1" in result.stdout


@pytest.mark.parametrize("share", [0.19, 0.21])
def test_node_1_with_the_gain_cells_on_is_its_own_figure(cm, root, tmp_path, share):
    # every other step overshoots by at most 18%, so the worst figure is node 1's with the gain cells on
    write_run(cm, tmp_path, gain_share=share)
    result = run_post(root, tmp_path)
    figures = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("cm_overshoot_pct")]
    print(result.stdout)
    assert max(figures) == pytest.approx(100 * share, abs=0.1)
    assert (max(figures) > 20) == (share > 0.2)


@pytest.mark.parametrize("first, gain", [(0.0, 6.0), (6.0, 0.0)])
def test_hold_takes_the_larger_of_both_runs(cm, root, tmp_path, first, gain):
    write_run(cm, tmp_path, gain_hold_mv=gain)
    if first:
        data = step_table(cm, [0.05, 0.08, 0.1, 0.12, 0.15, 0.18])
        early = data[:, 0] < cm.FIRST_STEP
        data[early, 4] += np.where(data[early, 0] > 50e-9, first * 1e-3, 0)
        (tmp_path / "cm_step.txt").write_text(text(data, ["time"] + [f"cm{i}" for i in range(1, 7)]))
    result = run_post(root, tmp_path)
    print(result.stdout)
    assert "cm_hold_mv = 6.0000" in result.stdout


@pytest.mark.parametrize("drop, log", [("cm_step.txt", "idd_ma = 0.34\n"), ("cm_step_gain.txt", "idd_ma = 0.34\n"),
                                       ("startup_case3.txt", "idd_ma = 0.34\n"),
                                       (None, "no figure\n"), (None, "idd_ma = 0.34\nidd_ma = 0.35\n")])
def test_post_fails_on_a_missing_file_or_supply_line(cm, root, tmp_path, drop, log):
    write_run(cm, tmp_path, drop, log)
    result = run_post(root, tmp_path)
    print(result.stderr)
    assert result.returncode != 0 and "cm_overshoot_pct" not in result.stdout
