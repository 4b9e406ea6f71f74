"""Phase margin reader of the cmfb bench"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq


@pytest.fixture(scope="module")
def loop_gain(root):
    sys.path.insert(0, str(root / "benches"))
    import loop_gain
    return loop_gain


def two_pole(dc_gain, first, second):
    frequency = np.logspace(4, 10, 241)
    s = 1j * frequency / first, 1j * frequency / second
    return frequency, dc_gain / ((1 + s[0]) * (1 + s[1]))


def second_pole_for(margin, dc_gain=1000.0, first=1e5):
    """Second pole that gives the margin, from |T| = 1 and the two arctangents"""
    def error(second):
        crossing = brentq(lambda f: dc_gain / math.hypot(1, f / first) / math.hypot(1, f / second) - 1, first, 1e12)
        return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)) - margin
    return brentq(error, 1e6, 1e11)


def text(frequency, gain):
    rows = "".join(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in zip(frequency, gain))
    return " frequency t_re t_im\n" + rows


def written(tmp_path, content):
    path = tmp_path / "cmfb_case1_tune0.txt"
    path.write_text(content)
    return path


@pytest.mark.parametrize("margin", [44.0, 46.0])
def test_two_pole_loop_either_side_of_45_degrees(loop_gain, tmp_path, margin):
    frequency, gain = two_pole(1000.0, 1e5, second_pole_for(margin))
    measured, crossing = loop_gain.phase_margin(*loop_gain.read_loop(written(tmp_path, text(frequency, gain))))
    print(f"two-pole loop of {margin} deg reads {measured:.2f} deg at {crossing / 1e6:.1f} MHz")
    assert measured == pytest.approx(margin, abs=0.3)
    assert (measured > 45) == (margin > 45)


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_of_three_crossings(loop_gain, order):
    # |T| falls through unity at 1 MHz, rises through it at 10 MHz and falls again at 100 MHz
    frequency = np.logspace(4, 10, 601)
    decade = np.log10(frequency)
    magnitude = 10 ** np.interp(decade, [4, 6, 6.5, 7, 8, 10], [3, 0, -0.5, 0, 0, -2])
    magnitude[(decade > 7) & (decade < 8)] = 10 ** (0.5 * np.sin(np.pi * (decade[(decade > 7) & (decade < 8)] - 7)))
    late = [-170, -100][order]
    phase = np.interp(decade, [4, 6, 7, 8, 10], [0, [-110, -160][order], -120, late, late - 30])
    gain = magnitude * np.exp(1j * np.radians(phase))
    measured, crossing = loop_gain.phase_margin(frequency, gain)
    expected = min(180 + np.interp(6, decade, phase), 180 + np.interp(7, decade, phase), 180 + late)
    print(f"least margin {measured:.1f} deg at {crossing / 1e6:.1f} MHz, expected {expected:.1f} deg")
    assert measured == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(1e8 if order == 0 else 1e6, rel=0.02)


def test_loop_that_never_reaches_unity_gives_no_figure(loop_gain):
    frequency, gain = two_pole(0.5, 1e5, 1e7)
    with pytest.raises(loop_gain.LoopError, match="below unity"):
        loop_gain.phase_margin(frequency, gain)


def test_loop_still_above_unity_at_the_top_gives_no_figure(loop_gain):
    frequency, gain = two_pole(1e9, 1e5, 1e12)
    with pytest.raises(loop_gain.LoopError, match="above unity"):
        loop_gain.phase_margin(frequency, gain)


def test_positive_feedback_gives_no_figure(loop_gain):
    frequency, gain = two_pole(-1000.0, 1e5, 1e7)
    with pytest.raises(loop_gain.LoopError, match="not positive"):
        loop_gain.phase_margin(frequency, gain)


HEADER = " frequency t_re t_im\n"


@pytest.mark.parametrize("bad", ["", HEADER + " 1e4 2 0\n", HEADER + " 1e4 2 0\n 1e5 nan 0\n",
                                 HEADER + " 1e4 2 0\n 1e5 1\n", HEADER + " 1e4 2 0\n 1e5 x 0\n",
                                 HEADER + " 1e5 2 0\n 1e4 1 0\n", " 1e4 2 0\n 1e5 1 0\n"])
def test_garbled_file_fails(loop_gain, tmp_path, bad):
    with pytest.raises(loop_gain.MeasurementError):
        loop_gain.read_loop(written(tmp_path, bad))


def test_missing_file_fails(loop_gain, tmp_path):
    with pytest.raises(loop_gain.MeasurementError):
        loop_gain.read_loop(tmp_path / "absent.txt")


@pytest.mark.parametrize("missing", [(3, 2), (4, 0)])
def test_missing_case_fails_the_run(root, tmp_path, missing):
    frequency, gain = two_pole(1000.0, 1e5, 1e7)
    for case in (1, 2, 3, 4):
        for tune in (0, 1, 2):
            if (case, tune) != missing:
                (tmp_path / f"cmfb_case{case}_tune{tune}.txt").write_text(text(frequency, gain))
    result = subprocess.run([sys.executable, str(root / "benches" / "loop_gain.py")], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print(result.stderr)
    assert result.returncode != 0 and "cmfb_pm_deg" not in result.stdout
