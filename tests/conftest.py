"""Shared fixtures"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rotaxa.ladder import from_ladder  # noqa: E402
from rotaxa.prototype import elliptic_prototype, synthesise_ladder  # noqa: E402
from rotaxa.spec import load_design  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def design():
    return load_design(ROOT / "designs" / "lpf5.toml")


@pytest.fixture(scope="session")
def prototype():
    return elliptic_prototype(5, 1.0, 1.5)


@pytest.fixture(scope="session")
def ladder(prototype):
    return synthesise_ladder(prototype)


@pytest.fixture(scope="session")
def ladder_at_edge(ladder):
    """Unrounded gm-C ladder with its ripple-band edge at 2.5 MHz"""
    return from_ladder(ladder, 20e3, 2.5e6)
