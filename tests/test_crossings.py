"""The report of the staircase bench at the corner crossings, on run folders written here."""

import numpy as np
import pytest

from jestile.study import crossings

CLOSING = "Note: Simulation executed from .control section"


def write_log(folder, steps, word=26, found=1, dnl=0.1):
    folder.mkdir(parents=True)
    lines = [f"cal_word = {word:.10e}", f"cal_found = {found:.10e}",
             f"monotonic = {float(np.all(np.diff(steps) > 0)):.10e}", f"dnl_max = {dnl:.10e}"]
    lines += [f"iout_w{code:02d} = {value:.10e}" for code, value in enumerate(steps)]
    (folder / "run.log").write_text("\n".join(lines + [CLOSING]) + "\n")


def corner(tmp_path, name="ss_hot", count=4, spread=0.5, changes=None):
    """Run folders of one corner: count samples whose full scale spreads by spread % about 100 %."""
    folder = tmp_path / name
    ideal = np.arange(32) * 100 / 31
    offsets = np.linspace(-spread, spread, count)
    for seed, offset in enumerate(offsets, start=1):
        steps = ideal * (1 + offset / 100)
        settings = (changes or {}).get(seed, {})
        if "steps" in settings:
            steps = settings["steps"]
        write_log(folder / f"{name}_sample_{seed}", steps, dnl=settings.get("dnl", 0.1))
        for full_scale in (10, 1000):
            write_log(folder / f"{name}_ifs_{full_scale}_sample_{seed}", steps)
    write_log(folder / name, ideal, dnl=0.05)
    for offset in (-25, 25):
        write_log(folder / f"{name}_iref_pct_{offset}", ideal, found=0 if offset > 0 else 1)
    return folder


def test_a_corner_that_meets_every_binding_row(tmp_path):
    found = crossings.read_corner(corner(tmp_path), "ss_hot", 4)
    assert (found.monotonic, found.found, found.words) == (4, 4, (26, 26))
    # full scales at -0.5, -0.167, +0.167 and +0.5 % of 100 %: sigma (n - 1) 0.4303 % at code 31, by hand
    assert found.sigma == pytest.approx(0.4303, abs=1e-4)
    assert found.sigma_code == 31
    assert crossings.misses(found) == ["cal_range (stretch): no word with the reference +25 %"]


def test_sigma_just_past_the_limit_is_listed(tmp_path):
    # four samples at -a, -a/3, a/3 and a: sigma = a * 0.8607, so a = 2.43 gives 2.0915 % and a = 2.42 gives 2.0829 %
    past = crossings.read_corner(corner(tmp_path / "past", spread=2.43), "ss_hot", 4)
    inside = crossings.read_corner(corner(tmp_path / "inside", spread=2.42), "ss_hot", 4)
    assert any(miss.startswith("precision_w31") for miss in crossings.misses(past))
    assert not any(miss.startswith("precision_w") for miss in crossings.misses(inside))


def test_a_sample_that_steps_back_is_listed(tmp_path):
    steps = np.arange(32) * 100 / 31
    steps[16] = steps[15] - 0.1
    found = crossings.read_corner(corner(tmp_path, changes={3: {"steps": steps}}), "ss_hot", 4)
    assert found.monotonic == 3
    assert crossings.misses(found)[0] == "monotonic: 1 of 4 samples not monotonic"


@pytest.mark.parametrize("order", [(2, 4), (4, 2)])
def test_worst_dnl_sample_is_the_larger_in_either_order(tmp_path, order):
    larger, smaller = order
    found = crossings.read_corner(corner(tmp_path, changes={larger: {"dnl": 0.7}, smaller: {"dnl": 0.6}}),
                                  "ss_hot", 4)
    assert (found.dnl_worst, found.dnl_worst_seed) == (0.7, larger)


def test_missing_or_extra_samples_are_refused(tmp_path):
    folder = corner(tmp_path)
    with pytest.raises(crossings.CrossingError, match="not 1 to 5"):
        crossings.read_corner(folder, "ss_hot", 5)
    write_log(folder / "ss_hot_sample_7", np.arange(32.0))
    with pytest.raises(crossings.CrossingError, match="not 1 to 4"):
        crossings.read_corner(folder, "ss_hot", 4)


def test_garbled_or_unfinished_log_is_refused(tmp_path):
    folder = corner(tmp_path)
    log = folder / "ss_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace("cal_word = ", "cal_word = x"))
    with pytest.raises(crossings.CrossingError, match="cal_word is printed 0 times"):
        crossings.read_corner(folder, "ss_hot", 4)
    folder = corner(tmp_path / "second")
    log = folder / "ss_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace(CLOSING, ""))
    with pytest.raises(crossings.CrossingError, match="did not finish"):
        crossings.read_corner(folder, "ss_hot", 4)


def test_command_fails_in_one_line(tmp_path, capsys):
    assert crossings.main([str(tmp_path), "ss_hot"]) == 1
    assert capsys.readouterr().err.startswith("crossings: no run folder at")
