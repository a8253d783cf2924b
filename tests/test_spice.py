"""The single ngspice runner: its folder, its tables and its failures."""

import pytest

from jestile import spice

TABLE_DECK = """table deck
v1 a 0 1
r1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
dc v1 0 1 0.5
wrdata out.txt i(v1)
let answer = 2.5
print answer
.endc
.end
"""


@pytest.fixture
def temporary(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    monkeypatch.setattr(spice.tempfile, "mkdtemp", lambda prefix="": (folder.mkdir(), str(folder))[1])
    return folder


def test_clean_run_reads_values_and_tables_and_removes_its_folder(temporary):
    values, tables = spice.run(TABLE_DECK, tables={"out.txt": 2})
    assert values["answer"] == 2.5
    volts, currents = tables["out.txt"]
    assert volts == pytest.approx([0.0, 0.5, 1.0])
    assert currents == pytest.approx([0.0, -0.5e-3, -1e-3])
    assert not temporary.exists()


def test_a_given_folder_stays(tmp_path):
    spice.run(TABLE_DECK, keep=tmp_path / "kept")
    assert (tmp_path / "kept" / "run.log").is_file()


def test_failed_run_keeps_its_folder(temporary):
    with pytest.raises(spice.SpiceError):
        spice.run("broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nlet x = \nnosuchcommand\nquit 1\n.endc\n.end\n")
    assert (temporary / "run.log").is_file()


def test_missing_table_fails_and_keeps_the_folder(temporary):
    with pytest.raises(spice.SpiceError, match="no table"):
        spice.run(TABLE_DECK, tables={"absent.txt": 2})
    assert (temporary / "run.log").is_file()


def test_table_with_other_columns_fails(temporary):
    with pytest.raises(spice.SpiceError, match="columns"):
        spice.run(TABLE_DECK, tables={"out.txt": 3})


def test_an_aborted_simulation_fails_without_an_error_line(temporary):
    # ngspice's note of an aborted analysis, printed alone, as a run that prints no error line would show it
    deck = TABLE_DECK.replace("print answer\n", "print answer\necho simulation(s) aborted\n")
    with pytest.raises(spice.SpiceError, match="aborted"):
        spice.run(deck)
    assert (temporary / "run.log").is_file()
