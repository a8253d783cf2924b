"""Output unit size and series factor of the coarse ladder, from ladder laws measured on the kit at each corner."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .. import config as configs
from .. import fom, ladder, sizing
from ..layout import tiler
from . import source_law

BITS = 5
UNIT_CANDIDATES = (3.0, 4.0, 5.0, 6.0, 7.0, 8.0)   # um, W = L of the output unit
SERIES_CANDIDATES = tuple(round(0.78 + 0.01 * k, 2) for k in range(18))  # 0.78 to 0.95
MONOTONIC_MARGIN = 3.3      # sigma of the largest DNL step, left to -1 LSB
# Largest staircase error of the ladder model against ngspice in its comparison test (0.05 LSB at 0.9 V drains,
# 0.06 LSB at 0.25 V). The systematic DNL is moved towards -1 LSB by this much before the margin is taken.
MODEL_ERROR = 0.06
LADDER_SAMPLES = 4000
LADDER_SEED = 1
WORKERS = 4
TRIM_BITS = 2               # the output ladder's series trim word


class StudyError(ValueError):
    pass


@dataclass
class CornerLadder:
    corner: str
    unit: float
    law: ladder.DeviceLaw
    drain: float
    dnl: dict = field(default_factory=dict)        # series factor -> DNL of every step, in LSB


def ladder_config(unit, factor, length=None, trim_bits=0):
    length = unit if length is None else length
    text = (f'kit = "sky130A"\nbits = {BITS}\n[unit]\nwidth = {unit}\nlength = {length}\nfingers = 2\n'
            f'[series]\nfactor = {factor}\ntrim_bits = {trim_bits}\n[cascode]\nwidth = 0.5\nlength = 1.0\n'
            f'[switch]\nwidth = 0.42\nlength = 0.5\n')
    return configs.parse(text)


def ladder_devices(unit, factor, length=None):
    """The ladder fingers that the tiler would place for this unit and series factor."""
    return [ladder.LadderDevice(d.drain, d.gate, d.source, d.width, d.length)
            for island in tiler.ladder_islands(ladder_config(unit, factor, length))
            for d in island.devices() if d.drain != d.source]


def trim_devices(unit, factor, bits=TRIM_BITS):
    """The trim fingers of each bit, LSB first, one across each series element as its switch joins it when the bit
    is set: source low, drain high. A bit that is clear ties its fingers' drains to their sources."""
    config = ladder_config(unit, factor, trim_bits=bits)
    series = [island for island in tiler.ladder_islands(config) if island.role == "series"]
    return [[ladder.LadderDevice(island.nets[1], island.gates[0], island.nets[0], width, config.unit.length)
             for island in series] for width in config.trim_widths]


def with_trim(devices, trims, word):
    """The ladder's fingers with the trim fingers of every set bit of word."""
    found = list(devices)
    for bit, fingers in enumerate(trims):
        if word >> bit & 1:
            found += fingers
    return found


def sized_geometry(unit, factor):
    """Fingers a unit and fingers a series element in the ladder that the study solves."""
    islands = tiler.ladder_islands(ladder_config(unit, factor))
    found = {role: {island.fingers for island in islands if island.role == role} for role in ("shunt", "series")}
    if any(len(fingers) != 1 for fingers in found.values()):
        raise StudyError(f"the tiler's ladder has units and series elements of several finger counts: {found}")
    return configs.Geometry(found["shunt"].pop(), found["series"].pop())


def measure_corner(corner, unit, gate, drain, factors=SERIES_CANDIDATES, length=None):
    section, temperature = sizing.CORNERS[corner]
    length = unit if length is None else length
    widths = {d.width for factor in factors for d in ladder_devices(unit, factor, length)}
    law = ladder.measure(sorted(widths), length, gate, corner=section, temperature=temperature)
    result = CornerLadder(corner, unit, law, drain)
    for factor in factors:
        steps, _ = ladder.predict(ladder_devices(unit, factor, length), law, BITS, drain)
        result.dnl[factor] = fom.dnl(steps)
    return result


def balancing_factor(dnl_by_factor, step=2 ** (BITS - 1) - 1):
    """The listed series factor whose DNL at the MSB step lies nearest zero; ties go to the wider one."""
    if not dnl_by_factor:
        raise StudyError("no series factor was simulated")
    ranked = sorted(dnl_by_factor, key=lambda factor: (abs(float(dnl_by_factor[factor][step])), -factor))
    return ranked[0]


def monotonic_margin(dnl_steps, element_sigma, step_sigmas, model_error=0.0):
    """Least distance of any step from -1 LSB, each in sigmas of its own DNL spread."""
    dnl_steps, step_sigmas = np.asarray(dnl_steps, float), np.asarray(step_sigmas, float)
    if element_sigma <= 0 or np.any(step_sigmas <= 0) or dnl_steps.shape != step_sigmas.shape or model_error < 0:
        raise StudyError("sigmas must be positive, with one for every step, and the model error not negative")
    return float(np.min((1.0 + dnl_steps - model_error) / (step_sigmas * element_sigma)))


def smallest_passing(margins, least=MONOTONIC_MARGIN):
    """The smallest unit whose margin meets the least margin at every corner; margins: unit -> {corner: margin}."""
    passing = [unit for unit, by_corner in margins.items() if min(by_corner.values()) >= least]
    if not passing:
        raise StudyError(f"no unit keeps {least} sigma of monotonic margin at every corner")
    return min(passing)


def unit_sigma(constants, device, unit, length=None):
    """Element sigma of a unit drawn as two fingers of half width."""
    length = unit if length is None else length
    finger = sizing.current_sigma(constants, unit / 2, length, device.n, device.temperature)
    return finger / np.sqrt(2)


def ladder_figures():
    """Worst normalised sigma of the 5-bit ladder and the DNL sigma of every step, in element sigmas."""
    found = ladder.study(BITS, 0.01, LADDER_SAMPLES, LADDER_SEED)
    steps = fom.dnl(ladder.current_biased(BITS, 0.01, LADDER_SAMPLES, LADDER_SEED)).std(axis=0, ddof=1)
    return found["worst_sigma"] / 0.01, steps / 0.01


def expected_bits(element_sigma, worst_sigma_per_element, step):
    """Bits at the worst code: ladder mismatch and a uniform residual of one calibration step."""
    total = np.hypot(worst_sigma_per_element * element_sigma, step / np.sqrt(12))
    return fom.bits(float(fom.SIGMAS * total))


def study(drains, units=UNIT_CANDIDATES, workers=WORKERS):
    """Measure every corner and unit; returns the devices, ladders by (unit, corner) and the ladder figures."""
    devices = {corner: sizing.sweep(corner) for corner in sizing.CORNERS}
    jobs = [(corner, unit) for unit in units for corner in sizing.CORNERS]
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda job: measure_corner(job[0], job[1], devices[job[0]].gate, drains[job[0]]), jobs))
    ladders = {(item.unit, item.corner): item for item in found}
    return devices, ladders, ladder_figures()


def corner_rows(devices, ladders, step_sigmas, constants, unit, factor, length=None):
    """Margins by corner, and a row for each corner: unit, factor, corner, DNL 15-16, min, max, sigma, margin."""
    margins, rows = {}, []
    for corner in sizing.CORNERS:
        steps = ladders[(unit, corner)].dnl[factor]
        sigma = unit_sigma(constants, devices[corner], unit, length)
        margins[corner] = monotonic_margin(steps, sigma, step_sigmas, MODEL_ERROR)
        rows.append((unit, factor, corner, float(steps[2 ** (BITS - 1) - 1]), float(np.min(steps)),
                     float(np.max(steps)), sigma, margins[corner]))
    return margins, rows


def choose(devices, ladders, figures, constants):
    _, step_sigmas = figures
    units = sorted({unit for unit, _ in ladders})
    factors, margins, rows = {}, {}, []
    for unit in units:
        factors[unit] = balancing_factor(ladders[(unit, "tt")].dnl)
        margins[unit], found = corner_rows(devices, ladders, step_sigmas, constants, unit, factors[unit])
        rows += found
    unit = smallest_passing(margins)
    return unit, factors[unit], rows


def calibration_search(devices, drains, figures, constants, width, length, factor, workers=WORKERS):
    """Series search of the calibration ladder (units of this width and length, two fingers each) at the output's
    drains; rows at its own balancing factor and at the output ladder's factor."""
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda corner: measure_corner(corner, width, devices[corner].gate, drains[corner],
                                                            length=length), sizing.CORNERS))
    ladders = {(width, item.corner): item for item in found}
    balancing = balancing_factor(ladders[(width, "tt")].dnl)
    rows = []
    for chosen in sorted({balancing, factor}):
        rows += corner_rows(devices, ladders, figures[1], constants, width, chosen, length)[1]
    return balancing, rows


def symmetric_dnl(devices, bits=BITS):
    """DNL of the ladder when every element conducts in proportion to its total width, the symmetric source law."""
    if len({device.length for device in devices}) != 1:
        raise StudyError("the symmetric-law ladder needs one length for every finger")
    try:
        return ladder.linear_split_dnl(devices, bits)
    except ladder.ModelError as error:
        raise StudyError(str(error)) from None


def trim_table(devices, drains, unit, factor, workers=WORKERS):
    """DNL 15-16 and the largest |DNL| of the output ladder for every trim word under both source laws.
    Rows: word, source law, corner (None for the symmetric law), series factor, DNL 15-16, largest |DNL|."""
    plain = ladder_devices(unit, factor)
    trims = trim_devices(unit, factor)
    words = range(2 ** len(trims))
    by_word = {word: with_trim(plain, trims, word) for word in words}

    # Each word is solved with the law of its own widths, because the law takes its drain law from the narrowest
    # width; the drain law of the 0.64 um trim finger then serves only the words that switch it in.
    def kit_law(job):
        corner, word = job
        section, temperature = sizing.CORNERS[corner]
        fingers = by_word[word]
        law = ladder.measure(sorted({d.width for d in fingers}), unit, devices[corner].gate, corner=section,
                             temperature=temperature)
        return fom.dnl(ladder.predict(fingers, law, BITS, drains[corner])[0])

    jobs = [(corner, word) for word in words for corner in sizing.CORNERS]
    with ThreadPoolExecutor(workers) as pool:
        kit = dict(zip(jobs, pool.map(kit_law, jobs)))
    msb = 2 ** (BITS - 1) - 1
    element = 2 * unit
    rows = []
    for word in words:
        width = sum(d.width for d in by_word[word] if {d.source, d.drain} == {"VSS", "n2"})
        for corner in sizing.CORNERS:
            steps = kit[(corner, word)]
            rows.append((word, "kit", corner, width / element, float(steps[msb]), float(np.max(np.abs(steps)))))
        steps = symmetric_dnl(by_word[word])
        rows.append((word, "symmetric", None, width / element, float(steps[msb]), float(np.max(np.abs(steps)))))
    return rows


FULL_SCALES = (10, 100, 1000)   # nA


def dnl_against_full_scale(unit, factor, drains, gates):
    """Largest |DNL| of the ladder at tt for each full scale; drains and gates by full scale in nA."""
    found = {}
    for full_scale in FULL_SCALES:
        devices = ladder_devices(unit, factor)
        law = ladder.measure(sorted({d.width for d in devices}), unit, gates[full_scale])
        staircase_, _ = ladder.predict(devices, law, BITS, drains[full_scale])
        found[full_scale] = fom.dnl(staircase_)
    return found


CONFIG = """# Generated by python -m jestile.study.sizing_study --write from the sizing study; do not edit.
name = "{name}"
kit = "sky130A"
bits = {bits}

[unit]
width = {unit}
length = {unit}
fingers = 2

[series]
factor = {factor}
unit_fingers = {unit_fingers}
element_fingers = {element_fingers}
trim_bits = {trim_bits}

[cascode]
width = 0.5
length = 1.0

[switch]
width = 0.42
length = 0.5

[calibration]
width = {calibration}
length = {unit}
fingers = 2
bits = {calibration_bits}
fixed = {fixed}

[bias]
vcas = {vcas}
reference_na = {reference}

[layout]
ladder_row_fingers = 8
cascode_row_fingers = 32
"""


def write_configs(folder, unit, factor, calibration, vcas, reference_coarse, reference_fine):
    """configs/coarse.toml and configs/fine-trim.toml from the chosen sizes and the geometry they were sized for."""
    geometry = sized_geometry(unit, factor)
    texts = {}
    for name, bits, reference in (("coarse", BITS, reference_coarse), ("fine-trim", BITS + 1, reference_fine)):
        texts[name] = CONFIG.format(name=name, bits=BITS, unit=unit, factor=factor,
                                    unit_fingers=geometry.unit_fingers, element_fingers=geometry.element_fingers,
                                    trim_bits=TRIM_BITS, calibration=calibration, calibration_bits=bits,
                                    fixed=bits - BITS, vcas=vcas, reference=reference)

    # Both texts are read back before either file is written, so a refusal leaves the old pair in place.
    for name, text in texts.items():
        configs.check_geometry(configs.parse(text, folder / f"{name}.toml"))
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.toml"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.sizing_study")
    parser.add_argument("--drain", type=float, nargs=3, required=True, metavar=("TT", "SS_COLD", "FF_HOT"),
                        help="branch drain voltage at 100 nA full scale at each corner, V")
    parser.add_argument("--full-scale-drain", type=float, nargs=3, required=True, metavar=("NA10", "NA100", "NA1000"),
                        help="branch drain voltage at tt for 10, 100 and 1000 nA full scale, V")
    parser.add_argument("--words", type=int, nargs=6, required=True,
                        metavar=("COARSE_TT", "COARSE_SS", "COARSE_FF", "FINE_TT", "FINE_SS", "FINE_FF"),
                        help="calibration words at each corner, coarse then fine-trim")
    parser.add_argument("--calibration", type=float, metavar="WIDTH_UM",
                        help="also search the series factor of a calibration ladder of units this wide")
    parser.add_argument("--law-table", action="store_true",
                        help="also print the chosen ladder's DNL for every trim word under both source laws")
    parser.add_argument("--write", nargs=4, metavar=("CALIBRATION_UM", "VCAS_V", "IREF_COARSE_NA", "IREF_FINE_NA"),
                        help="write configs/coarse.toml and configs/fine-trim.toml with these bias figures")
    args = parser.parse_args(argv)
    drains = dict(zip(sizing.CORNERS, args.drain))
    constants = sizing.mismatch()
    devices, ladders, figures = study(drains)
    unit, factor, rows = choose(devices, ladders, figures, constants)

    print(f"ladder Monte Carlo ({LADDER_SAMPLES} samples, seed {LADDER_SEED}): worst sigma {figures[0]:.3f}, "
          f"largest DNL sigma {np.max(figures[1]):.2f} element sigmas")
    for corner, device in devices.items():
        print(f"{corner}: gate {device.gate:.4f} V for 50 nA in a 6/6 unit, n = {device.n:.3f}, drains at {drains[corner]} V")
    print(f"margin counts a model error of {MODEL_ERROR} LSB")
    print("unit  s     corner   DNL15-16  DNLmin  DNLmax  sigma_e   margin")
    for row in rows:
        print(f"{row[0]:4.1f}  {row[1]:.2f}  {row[2]:8} {row[3]:+7.3f} {row[4]:+7.3f} {row[5]:+7.3f} "
              f"{100 * row[6]:6.3f}%  {row[7]:6.2f}")
    symmetric = source_law.solve(1.0, factor)["dnl_15_16"]
    print(f"chosen: unit W = L = {unit} um, series factor {factor}; "
          f"under the symmetric source law the MSB step would be {symmetric:+.3f} LSB")

    # precision expected from mismatch and the calibration step
    words = {"coarse": dict(zip(sizing.CORNERS, args.words[:3])), "fine-trim": dict(zip(sizing.CORNERS, args.words[3:]))}
    print("variant    corner   word  sigma_e   step %   bits")
    for variant, by_corner in words.items():
        for corner, word in by_corner.items():
            step = 1 / (word + 1) if variant == "coarse" else 1 / (2 ** BITS + word)
            sigma = unit_sigma(constants, devices[corner], unit)
            print(f"{variant:10} {corner:8} {word:4d}  {100 * sigma:6.3f}%  {100 * step:6.3f}  "
                  f"{expected_bits(sigma, figures[0], step):5.2f}")

    # DNL against full scale at tt
    gates = {full_scale: sizing.sweep("tt", current=full_scale * 1e-9 / 2).gate for full_scale in FULL_SCALES}
    found = dnl_against_full_scale(unit, factor, dict(zip(FULL_SCALES, args.full_scale_drain)), gates)
    print("full scale nA  gate V   drain V  DNL15-16  DNLmin  DNLmax")
    for full_scale, steps in found.items():
        print(f"{full_scale:13d}  {gates[full_scale]:.4f}  {dict(zip(FULL_SCALES, args.full_scale_drain))[full_scale]:.3f}"
              f"   {steps[2 ** (BITS - 1) - 1]:+7.3f} {np.min(steps):+7.3f} {np.max(steps):+7.3f}")

    if args.calibration is not None:
        balancing, found = calibration_search(devices, drains, figures, constants, args.calibration, unit, factor)
        print(f"calibration ladder, units of {args.calibration} um by {unit} um in two fingers, at the output's drains: "
              f"balancing factor {balancing}")
        print("unit  s     corner   DNL15-16  DNLmin  DNLmax  sigma_e   margin")
        for row in found:
            print(f"{row[0]:4.1f}  {row[1]:.2f}  {row[2]:8} {row[3]:+7.3f} {row[4]:+7.3f} {row[5]:+7.3f} "
                  f"{100 * row[6]:6.3f}%  {row[7]:6.2f}")

    if args.law_table:
        widths = " and ".join(f"{width:g}" for width in ladder_config(unit, factor, trim_bits=TRIM_BITS).trim_widths)
        print(f"trim words of the chosen ladder, trim fingers {widths} um by {unit} um")
        print("word  source law  corner   s      DNL15-16  max|DNL|")
        for word, law, corner, series, msb, largest in trim_table(devices, drains, unit, factor):
            print(f"{word:02b}    {law:11} {corner or '-':8} {series:.3f}  {msb:+8.3f}  {largest:7.3f}")

    if args.write:
        calibration, vcas, coarse, fine = (float(value) for value in args.write)
        from pathlib import Path
        folder = Path(__file__).resolve().parent.parent.parent / "configs"
        for path in write_configs(folder, unit, factor, calibration, vcas, coarse, fine):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
