from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def fixtures():
    return FIXTURES


@pytest.fixture
def coarse():
    from jestile import config
    return config.load(ROOT / "configs" / "coarse.toml")
