"""The staircase bench's own arithmetic against the figure-of-merit module, on one sample of a signoff run."""

import re

import numpy as np
import pytest

from jestile import fom

# tt sample 11 of `signoff run signoff/dac5.toml` on commit e705594 with the staircase bench of the commit that adds
# this test; the sample with the largest DNL of that run
SAMPLE = "staircase/tt_sample_11.log"


def printed(path, name):
    values = re.findall(rf"(?m)^{name} = (\S+)$", path.read_text())
    assert len(values) == 1, f"{name} is printed {len(values)} times"
    return float(values[0])


@pytest.fixture
def sample(fixtures):
    return fixtures / SAMPLE


def test_bench_dnl_and_inl_match_a_python_computation(sample):
    steps = np.array(fom.read_log(sample, "iout_w", 32))
    assert printed(sample, "dnl_max") == pytest.approx(np.max(np.abs(fom.dnl(steps))), abs=1e-4)
    assert printed(sample, "inl_max") == pytest.approx(np.max(np.abs(fom.inl(steps))), abs=1e-4)
    assert printed(sample, "monotonic") == float(fom.monotonic(steps))


def test_largest_step_error_is_the_msb_step(sample):
    # the sample's 0.697 LSB is the step from 15 to 16, typed out from the printed currents:
    # (53.345491793 - 47.808713658) / (iout_w31 / 31) - 1
    steps = np.array(fom.read_log(sample, "iout_w", 32))
    lsb = steps[31] / 31
    assert int(np.argmax(np.abs(fom.dnl(steps)))) == 15
    assert (53.345491793 - 47.808713658) / lsb - 1 == pytest.approx(printed(sample, "dnl_max"), abs=1e-6)


def test_calibration_found_a_word_inside_the_range(sample):
    assert printed(sample, "cal_found") == 1
    assert 0 <= printed(sample, "cal_word") <= 31
