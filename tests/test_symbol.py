import dataclasses
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jestile import kit as kits
from jestile import parity, spice
from jestile.views import symbol
from jestile.__main__ import main as jestile_main

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematics"
BENCH = ROOT / "benches" / "staircase.sp"
TESTBENCH = "dac5_staircase_tb.sch"
PORTS = {
    "dac5": ("IREF IOUT DUMP VCAS VSS LAW S1 S0 SB1 SB0 W4 W3 W2 W1 W0 WB4 WB3 WB2 WB1 WB0 C4 C3 C2 C1 C0 CB4 CB3 CB2 CB1 "
             "CB0").split(),
    "digimos5": "D DUMP T G VCAS VSS B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 LAW".split(),
}
VARIANTS = ["coarse", "fine-trim"]
CODES = [f"iout_w{code:02d}" for code in range(32)]
TOLERANCE = 0.01  # LSB


@pytest.fixture(scope="module")
def kit():
    for tool in ("xschem", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed; the testbench tests need it"
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for variant in VARIANTS:
        assert jestile_main(["build", str(ROOT / "configs" / f"{variant}.toml"), "--out", str(out / variant)]) == 0
        assert symbol.main([str(ROOT / "configs" / f"{variant}.toml"), "--out", str(out / variant / "symbols")]) == 0
    return out


def deck(title, body, netlist):
    """A deck with the includes that signoff gives the bench, at tt with no mismatch."""
    return "\n".join([title, spice.library("tt"), ".param vdd=1.8", f".include {ROOT / 'benches' / 'coarse.spice'}",
                      f".include {netlist}", body])


def exported_deck(testbench, work, kit, netlist):
    exported = symbol.export(testbench, "dac5", work, kit)
    title, body = exported.read_text().split("\n", 1)
    return deck(title, body, netlist), exported


def instance_nets(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{len(lines)} lines of {name}"
    return lines[0][1:-1]


def in_lsb(first, second):
    """Each code's difference in LSB of the first staircase (I(31)/31)."""
    lsb = first["iout_w31"] / 31
    return {code: abs(first[code] - second[code]) / lsb for code in CODES}


@pytest.fixture(scope="module")
def runs(kit, built, tmp_path_factory):
    """The bench deck itself, the testbench, and the testbench with the W0 and W1 pins swapped, in ngspice."""
    work = tmp_path_factory.mktemp("testbench")
    netlist = built / "coarse" / "netlist" / "dac5.spice"
    shutil.copyfile(SCHEMATICS / "dac5.sym", work / "dac5.sym")
    shutil.copyfile(SCHEMATICS / TESTBENCH, work / TESTBENCH)

    parts = symbol.read_bench(BENCH, "dac5", len(PORTS["dac5"]))
    nets = list(parts.nets)
    one, zero = PORTS["dac5"].index("W1"), PORTS["dac5"].index("W0")
    nets[one], nets[zero] = nets[zero], nets[one]
    swapped = work / "swapped" / TESTBENCH
    swapped.parent.mkdir()
    shutil.copyfile(SCHEMATICS / "dac5.sym", swapped.with_name("dac5.sym"))
    swapped.write_text(symbol.testbench_text("dac5", PORTS["dac5"], dataclasses.replace(parts, nets=nets),
                                             ("configs/coarse.toml", "benches/staircase.sp")))

    title, body = BENCH.read_text().split("\n", 1)
    decks = {"bench": deck(title, body + "\n.end\n", netlist)}
    decks["testbench"], exported = exported_deck(work / TESTBENCH, work / "export", kit, netlist)
    decks["swapped"], _ = exported_deck(swapped, work / "export_swapped", kit, netlist)

    # The decks source the shared search script from ngspice's sourcepath, which signoff's start-up file sets to the
    # project's root; HOME is the run folder, so each folder gets that line.
    for name in decks:
        folder = work / f"run_{name}"
        folder.mkdir()
        (folder / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    # three single-thread runs side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(spice.run, text, 300, work / f"run_{name}") for name, text in decks.items()}
        values = {name: future.result()[0] for name, future in futures.items()}
    return values, exported


# symbols

@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("cell", ["dac5", "digimos5"])
def test_symbol_pins_follow_the_netlisters_ports(variant, cell, built):
    _, written, _ = parity.subcircuit(built / variant / "netlist" / f"{cell}.spice", cell)
    assert written == PORTS[cell]
    assert symbol.read_symbol(built / variant / "symbols" / f"{cell}.sym") == PORTS[cell]


@pytest.mark.parametrize("name, options", [
    ("dac5.sym", []),
    ("digimos5.sym", []),
    (TESTBENCH, ["--cell", "dac5", "--bench", "benches/staircase.sp"]),
])
def test_committed_files_are_current(name, options, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert symbol.main(["configs/coarse.toml", *options, "--out", str(tmp_path)]) == 0
    text = (tmp_path / name).read_text()
    assert text == (SCHEMATICS / name).read_text(), name
    assert text.startswith("# Generated by python -m jestile.views.symbol from configs/coarse.toml")


def test_symbol_conventions():
    text = (SCHEMATICS / "dac5.sym").read_text()
    for line in ("K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"'):
        assert line in text.splitlines()
    directions = dict(re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$", text, re.MULTILINE))
    assert directions["IREF"] == "in"
    assert directions["IOUT"] == "out"
    assert directions["DUMP"] == "inout"
    assert {directions[name] for name in PORTS["dac5"][3:]} == {"in"}


@pytest.mark.parametrize("cell", ["dac5", "digimos5"])
def test_xschem_lists_the_pins_in_port_order(cell, kit, tmp_path):
    # every pin on an iopin of its own name, so that no net is undriven
    placed, _ = symbol.pins(PORTS[cell])
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    lines += [f"C {{devices/iopin.sym}} {pin.x:g} {pin.y:g} 0 0 {{name=p{index} lab={pin.name.lower()}}}"
              for index, pin in enumerate(placed)]
    testbench = tmp_path / f"{cell}_pins.sch"
    testbench.write_text("\n".join(lines) + "\n")
    shutil.copyfile(SCHEMATICS / f"{cell}.sym", tmp_path / f"{cell}.sym")
    exported = symbol.export(testbench, cell, tmp_path / "export", kit)
    assert instance_nets(exported.read_text(), "x1") == [name.lower() for name in PORTS[cell]]


@pytest.mark.parametrize("port", ["SEL", "S", "SB", "S0X"])
def test_unknown_port_has_no_direction(port):
    with pytest.raises(symbol.SymbolError, match=f"no pin direction is known for port {port}$"):
        symbol.pins(["IREF", port])


def test_trim_word_pins_are_inputs():
    placed, _ = symbol.pins(PORTS["dac5"])
    trim = [(pin.name, pin.direction, pin.right) for pin in placed if pin.name.startswith("S")]
    assert trim == [("S1", "in", False), ("S0", "in", False), ("SB1", "in", False), ("SB0", "in", False)]


# refused inputs

def run_symbol(*args):
    return subprocess.run([sys.executable, "-m", "jestile.views.symbol", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("config, message", [
    ("tests/cases/garbled.toml", "garbled.toml is not valid TOML"),
    ("tests/cases/nokit.toml", "unknown kit 'nokit'"),
    ("tests/cases/absent.toml", "no configuration file at"),
])
def test_bad_configuration_fails_cleanly(config, message, tmp_path):
    done = run_symbol(config, "--out", tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.startswith("jestile.views.symbol: ")
    assert message in done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert "Traceback" not in done.stderr
    assert not list(tmp_path.iterdir())


def edited_bench(tmp_path, old, new):
    text = BENCH.read_text()
    assert text.count(old) == 1
    path = tmp_path / "bench.sp"
    path.write_text(text.replace(old, new))
    return path


XDUT = "Xdut iref iout vdd vcas 0 law "


def deck_nets():
    lines = [line.split() for line in BENCH.read_text().splitlines() if line.startswith("Xdut ")]
    assert len(lines) == 1
    return len(lines[0]) - 2


@pytest.mark.parametrize("old, new, message", [
    (XDUT, "Xdut iref iout vdd vcas law ", "the instance of dac5 has {short} nets, but the cell has {ports} ports"),
    (XDUT, "* " + XDUT, "holds 0 instances of dac5, not one"),
    ("Vout iout 0 0.9", "Vout iout 0 0.9\n+ 0", "a continuation line of an instance or source is not supported"),
    ("print cal_word", 'echo "cal" \nprint cal_word', '" cannot be carried in an xschem attribute'),
])
def test_bad_bench_fails_cleanly(old, new, message, tmp_path):
    bench = edited_bench(tmp_path, old, new)
    done = run_symbol("configs/coarse.toml", "--cell", "dac5", "--bench", bench, "--out", tmp_path / "out")
    assert done.returncode == 2
    assert message.format(short=deck_nets() - 1, ports=len(PORTS["dac5"])) in done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert not (tmp_path / "out").exists()


def test_missing_bench_fails_cleanly(tmp_path):
    done = run_symbol("configs/coarse.toml", "--cell", "dac5", "--bench", tmp_path / "gone.sp", "--out", tmp_path)
    assert done.returncode == 2
    assert f"no bench deck at {tmp_path / 'gone.sp'}" in done.stderr


def test_undriven_net_fails_the_export(kit, tmp_path):
    text = (SCHEMATICS / TESTBENCH).read_text()
    source = [line for line in text.splitlines() if "{name=Vlaw " in line]
    assert len(source) == 1
    testbench = tmp_path / TESTBENCH
    testbench.write_text(text.replace(source[0] + "\n", ""))
    shutil.copyfile(SCHEMATICS / "dac5.sym", tmp_path / "dac5.sym")
    with pytest.raises(symbol.SymbolError, match="undriven node: law"):
        symbol.export(testbench, "dac5", tmp_path / "export", kit)


def test_missing_symbol_fails_the_export(kit, tmp_path):
    shutil.copyfile(SCHEMATICS / TESTBENCH, tmp_path / TESTBENCH)
    with pytest.raises(symbol.SymbolError, match="no symbol at .*dac5.sym, next to the testbench"):
        symbol.export(tmp_path / TESTBENCH, "dac5", tmp_path / "export", kit)


def test_unplaced_symbol_fails_the_export(kit, tmp_path):
    # every net keeps a source, so only the missing symbol is left to catch
    text = (SCHEMATICS / TESTBENCH).read_text()
    assert text.count("C {dac5.sym} ") == 1
    testbench = tmp_path / TESTBENCH
    testbench.write_text(text.replace("C {dac5.sym} ", "C {dac6.sym} "))
    shutil.copyfile(SCHEMATICS / "dac5.sym", tmp_path / "dac5.sym")
    with pytest.raises(symbol.SymbolError, match="xschem did not find a symbol"):
        symbol.export(testbench, "dac5", tmp_path / "export", kit)


# testbench against the bench deck

def test_testbench_instance_has_the_decks_nets(runs):
    _, exported = runs
    deck_nets = next(line.split()[1:-1] for line in BENCH.read_text().splitlines() if line.startswith("Xdut "))
    assert instance_nets(exported.read_text(), "Xdut") == deck_nets


def test_testbench_matches_the_bench(runs):
    values, _ = runs
    bench, testbench = values["bench"], values["testbench"]
    for name in ["cal_word", "cal_found", "monotonic", "dnl_max", "inl_max"] + CODES:
        assert name in bench and name in testbench, name
    assert testbench["cal_word"] == bench["cal_word"]
    differences = in_lsb(bench, testbench)
    assert max(differences.values()) <= TOLERANCE, differences


def test_swapped_bit_pins_are_caught(runs):
    values, _ = runs
    differences = in_lsb(values["bench"], values["swapped"])
    assert values["swapped"]["cal_word"] == values["bench"]["cal_word"]
    assert differences["iout_w01"] > TOLERANCE
    assert max(differences.values()) > 0.5



# the comparison itself, on an ideal staircase

def staircase(**shifts):
    values = {code: 3.2 * index for index, code in enumerate(CODES)}
    lsb = values["iout_w31"] / 31
    for code, shift in shifts.items():
        values[code] += shift * lsb
    return values


@pytest.mark.parametrize("shift, caught", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_comparison_limit(shift, caught):
    differences = in_lsb(staircase(), staircase(iout_w15=shift))
    assert (max(differences.values()) > TOLERANCE) == caught


@pytest.mark.parametrize("first, second", [("iout_w03", "iout_w20"), ("iout_w20", "iout_w03")])
def test_comparison_keeps_the_larger_difference(first, second):
    differences = in_lsb(staircase(), staircase(**{first: 0.005, second: 0.02}))
    assert max(differences.values()) == pytest.approx(0.02)
    assert differences[second] == pytest.approx(0.02)
