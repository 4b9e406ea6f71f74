"""Replica integrator offset with and without slow DC feedback"""
import math
import re
import shutil

import pytest

from rotaxa.ngspice import run


@pytest.fixture(scope="module")
def printed(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("replica")
    shutil.copy(root / "tests" / "cases" / "replica_offset.sp", folder)
    log = run(folder / "replica_offset.sp", folder)
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


def test_open_loop_replica_is_driven_far_past_its_swing(printed):
    # 2 mV times a DC gain of 500 is 1 V, ten times the 100 mV the cell is sized for
    print(f"open loop: {printed['out_open_v'] * 1e3:.1f} mV differential output")
    assert printed["out_open_v"] == pytest.approx(1.0, rel=0.01)


def test_dc_feedback_holds_the_output_near_the_offset(printed):
    print(f"with DC feedback: {printed['out_fed_v'] * 1e3:.2f} mV differential output")
    assert abs(printed["out_fed_v"]) < 2.5e-3


def test_dc_feedback_leaves_the_unity_gain_frequency(printed):
    target = 50e-6 / (2 * math.pi * 3.09e-12)
    print(f"unity gain {printed['fu_open_hz'] / 1e6:.5f} MHz open, {printed['fu_fed_hz'] / 1e6:.5f} MHz fed back")
    assert printed["fu_fed_hz"] == pytest.approx(target, rel=1e-3)
    assert printed["fu_fed_hz"] == pytest.approx(printed["fu_open_hz"], rel=1e-4)
