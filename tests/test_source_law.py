import math

import pytest

from jestile.study import source_law


def test_equal_series_units_split_in_binary():
    result = source_law.solve(1.0, 1.0)
    assert list(result["fractions"]) == pytest.approx([50, 25, 12.5, 6.25, 3.125], abs=1e-6)
    assert result["termination_fraction"] == pytest.approx(3.125, abs=1e-6)
    assert result["dnl_15_16"] == pytest.approx(0, abs=1e-6)


def test_narrowed_series_against_the_hand_solution():
    # Hand solution: load at n5 is 2 units; a pair of 1.7 units in series with load L gives 1.7 L / (1.7 + L),
    # plus the node's own shunt unit. The MSB fraction is 1 / (load at n1).
    load = 2.0
    for _ in range(4):
        load = 1.7 * load / (1.7 + load) + 1.0
    result = source_law.solve(1.0, 0.85)
    assert result["fractions"][0] == pytest.approx(100 / load, rel=1e-6)
    assert result["dnl_15_16"] == pytest.approx(1.540, abs=0.001)


@pytest.mark.parametrize("a", [0.5, 0.79, 1.2])
def test_split_does_not_depend_on_the_source_coefficient(a):
    reference = source_law.solve(1.0, 0.85)["fractions"]
    assert list(source_law.solve(a, 0.85)["fractions"]) == pytest.approx(list(reference), rel=1e-6)


@pytest.mark.parametrize("a, s", [(0.0, 0.85), (-1.0, 0.85), (1.0, 0.0), (math.nan, 0.85), (1.0, math.inf)])
def test_bad_inputs_fail(a, s):
    with pytest.raises(ValueError):
        source_law.solve(a, s)


def test_node_voltages_rise_along_the_ladder():
    voltages = source_law.solve(1.0, 1.0)["voltages"]
    assert voltages[0] == 0
    assert all(later > earlier for earlier, later in zip(voltages, voltages[1:]))
