"""The netlister's subcircuit against a count of the ladder topology made from the netlist text alone."""

import re
from collections import defaultdict

import numpy as np
import pytest

from jestile import config, netlist
from jestile.layout import tiler


def parse(text):
    devices, header = [], None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            header = line.split()[2:]
        elif line.startswith("XM"):
            name, drain, gate, source, bulk, model, *params = line.split()
            values = dict(re.fullmatch(r"(\w+)=([\d.]+)", p).groups() for p in params)
            devices.append((drain, gate, source, bulk, model, float(values["W"]), float(values["L"])))
    return header, devices


def ladder_weights(devices, gate_net="G", tag=""):
    """Branch currents of the ladder under I = (W/L)(f(Vs) - f(Vd)), f(VSS) = 1, f(saturated drain) = 0."""
    conductance = defaultdict(float)
    for drain, gate, source, _, _, width, length in devices:
        if gate != gate_net or not all(node == "VSS" or node.startswith(tag) for node in (drain, source)):
            continue
        drain, source = (node if node == "VSS" else node[len(tag):] for node in (drain, source))
        # option fingers end on a floating o node while LAW is low
        if drain != source and not any(re.fullmatch(r"o\d+", node) for node in (drain, source)):
            conductance[tuple(sorted((drain, source)))] += width / length
    nodes = sorted({n for pair in conductance for n in pair if re.fullmatch(r"n\d+", n)})
    index = {node: k for k, node in enumerate(nodes)}
    matrix, rhs = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
    for (a, b), g in conductance.items():
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += g
                if there in index:
                    matrix[index[here], index[there]] -= g
                elif there == "VSS":
                    rhs[index[here]] += g
    level = dict(zip(nodes, np.linalg.solve(matrix, rhs)))
    level["VSS"] = 1.0
    branch = {}
    for (a, b), g in conductance.items():
        drain = a if a.startswith("d") else b if b.startswith("d") else None
        if drain:
            branch[drain] = g * level[b if drain == a else a]
    return branch


@pytest.fixture
def coarse_text(coarse):
    return netlist.subcircuit(tiler.digimos(coarse), coarse.kit)


def test_ports_in_order(coarse_text):
    header, _ = parse(coarse_text)
    assert header == tiler.digimos_ports(5)


def test_device_counts_from_the_text(coarse_text):
    _, devices = parse(coarse_text)
    by_gate = defaultdict(list)
    for device in devices:
        by_gate[device[1]].append(device)
    active = [d for d in by_gate["G"] if d[0] != d[2]]
    options = [d for d in active if re.fullmatch(r"o\d", d[0]) or re.fullmatch(r"o\d", d[2])]
    assert len(active) == 6 * 2 + 4 * 4 + 4
    assert sum(d[5] for d in active) == pytest.approx(6 * 6.0 + 4 * 2 * 6.0 * 0.84 + 4 * 2 * 6.0 * 0.16)
    assert [d[5] for d in options] == pytest.approx([1.92] * 4)
    assert sum(d[5] for d in by_gate["VCAS"] if d[0] != d[2]) == pytest.approx(32 * 0.5)
    for bit in range(5):
        assert len(by_gate[f"B{bit}"]) == len(by_gate[f"BB{bit}"]) == 1
    assert len(by_gate["LAW"]) == 4
    assert {d[3] for d in devices} == {"VSS"}
    assert {d[4] for d in devices} == {"sky130_fd_pr__nfet_01v8"}


def test_series_elements_have_twice_the_strength(coarse_text):
    _, devices = parse(coarse_text)
    width = defaultdict(float)
    for drain, gate, source, _, _, w, _ in devices:
        if gate == "G":
            width[frozenset((drain, source))] += w
    assert width[frozenset(("VSS", "d4"))] == pytest.approx(6.0)
    for a, b in (("VSS", "n2"), ("n2", "n3"), ("n3", "n4"), ("n4", "n5")):
        assert width[frozenset((a, b))] == pytest.approx(2 * 6.0 * 0.84)
    assert width[frozenset(("n5", "dt"))] == pytest.approx(6.0)


def test_equal_series_ladder_is_binary(cases):
    placement = tiler.digimos(config.load(cases / "equal_series.toml"))
    _, devices = parse(netlist.subcircuit(placement, placement_kit()))
    branch = ladder_weights(devices)
    total = sum(branch.values())
    lsb = branch["d0"]
    assert [branch[f"d{bit}"] / lsb for bit in reversed(range(5))] == pytest.approx([16, 8, 4, 2, 1])
    assert branch["dt"] / lsb == pytest.approx(1)
    assert total / lsb == pytest.approx(32)


def placement_kit():
    from jestile import kit
    return kit.load("sky130A")


def test_narrowed_series_ladder_matches_the_hand_solution(cases):
    """With s = 0.85 and the exp(-Vs/UT) law the MSB takes 52.7 % of the ladder current (solved by hand below)."""
    placement = tiler.digimos(config.load(cases / "plan_sizes.toml"))
    _, devices = parse(netlist.subcircuit(placement, placement_kit()))
    branch = ladder_weights(devices)
    total = sum(branch.values())
    # Hand solution from the termination up: the load seen at n5 is 2 units; each series pair of 1.7 units in series
    # with load L gives 1.7 L / (1.7 + L); adding the node's shunt unit gives the next load.
    load = 2.0
    for _ in range(4):
        load = 1.7 * load / (1.7 + load) + 1.0
    assert branch["d4"] / total == pytest.approx(1.0 / load, rel=1e-9)
    assert branch["d4"] / total == pytest.approx(0.527, abs=0.001)


def test_written_file_says_it_is_generated(tmp_path, coarse):
    path = netlist.write(tiler.digimos(coarse), coarse.kit, tmp_path / "digimos5.spice")
    text = path.read_text()
    assert text.startswith("* digimos5: generated by jestile")
    assert " m=" not in text.lower()


def test_both_ladders_of_dac5_are_binary_with_full_series_units(cases):
    text = (cases / "equal_series.toml").read_text() + "[calibration]\nwidth = 4.0\nlength = 6.0\nfingers = 2\nbits = 5\n"
    placement = tiler.dac5(config.parse(text))
    _, devices = parse(netlist.subcircuit(placement, placement_kit()))
    for tag in ("out_", "cal_"):
        branch = ladder_weights(devices, "IREF", tag)
        assert [branch[f"d{bit}"] / branch["d0"] for bit in reversed(range(5))] == pytest.approx([16, 8, 4, 2, 1])
        assert branch["dt"] / branch["d0"] == pytest.approx(1)
