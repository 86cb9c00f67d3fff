import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from quesar import adc  # noqa: E402
from quesar_sim import design  # noqa: E402

VDEC = 0.8


def drawn_copy(folder, wiring):
    """The schematic cells with the CDAC's inner nets in lower case, as Magic writes them, and
    extra wiring lines in the CDAC."""
    paths = []
    for name in design.CELLS:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        if name == "quesar_cdac":
            text = re.sub(r"\b(P[AB][0-7]|PM[01]|MM0)\b", lambda match: match.group(1).lower(), text)
            text = text.replace(".ends quesar_cdac\n", "".join(
                f"Cw{k} {a} {b} {farads}\n" for k, (a, b, farads) in enumerate(wiring)) + ".ends quesar_cdac\n")
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def test_the_schematic_gives_equal_halves_and_the_midpoint_load():
    read = design.from_netlist("typ")
    assert read.halves[0] == 0.0
    assert read.wiring == (("VSS", "mM10", pytest.approx(0.2e-15)),)


def test_unequal_halves_are_averaged_and_couplings_kept(tmp_path):
    schematic = design.from_netlist("typ")
    read = design.from_netlist("typ", drawn_copy(tmp_path, [("TOP", "pb7", "20e-18"), ("pa7", "pb7", "36f"),
                                                            ("pb5", "VSS", "4f"), ("pa5", "VDD", "1f")]))
    assert read.split[0] == pytest.approx(schematic.split[0] + 10e-18)
    assert read.halves == (pytest.approx(20e-18 / schematic.split[-1]), "step 1")
    couplings = {(a, b): farads for a, b, farads in read.wiring}
    assert couplings[("bA1", "bB1")] == pytest.approx(36e-15)
    # the A half keeps the common load, the B half's excess is its own term, and a line to a held
    # net counts as one to VSS
    assert read.bottom_split[2] == pytest.approx(schematic.bottom_split[2] + 1e-15)
    assert couplings[("VSS", "bB3")] == pytest.approx(3e-15)


def test_halves_beyond_the_bound_fail(tmp_path):
    unit = design.from_netlist("typ").split[-1]
    too_far = 2 * design.HALVES * unit
    with pytest.raises(ValueError, match="step 8"):
        design.from_netlist("typ", drawn_copy(tmp_path, [("TOP", "pb0", repr(too_far))]))


def test_a_missing_array_fails(tmp_path):
    paths = drawn_copy(tmp_path, [])
    with pytest.raises(ValueError, match="quesar_auxdac"):
        design.from_netlist("typ", [path for path in paths if "auxdac" not in path.name])


def test_a_coupling_between_halves_draws_its_charge_at_the_reset():
    # At step 1 the low side's B half rises to its A half, which stays on VDEC: the coupling empties
    # into the reservoir as fast as the B driver fills it, and nothing is drawn. At the reset of
    # cycle 0 the coupling is charged again to VDEC on both sides, 2 C VDEC in all.
    base = design.from_netlist("typ")
    coupling = 36e-15
    coupled = replace(base, wiring=base.wiring + (("bA1", "bB1", coupling),))
    expected = coupling * VDEC / base.cdec
    for vin in (0.5, -0.5):
        runs = [adc.convert(design_, 0.6 + vin / 2, 0.6 - vin / 2, VDEC) for design_ in (base, coupled)]
        step = [run.vdec[0] - run.vdec[1] for run in runs]
        reset = [run.vdec[-2] - run.vdec[-1] for run in runs]
        assert abs(step[1] - step[0]) < 0.05 * expected
        assert reset[1] - reset[0] == pytest.approx(2 * expected, rel=0.1)


def test_a_coupling_beyond_the_series_pair_scales_the_pair():
    base = design.from_netlist("typ")
    first = base.aux[0]
    reach = first.top * first.bottom / (first.top + first.bottom)
    for target in (0.5 * reach, 1.5 * reach, 3 * reach):
        resized = adc.with_aux(base, [target] + [a.coupling for a in base.aux[1:]], base.aux_against).aux[0]
        assert resized.coupling == pytest.approx(target, rel=1e-9)
        assert resized.shunt >= 0
        assert resized.top / resized.bottom == pytest.approx(first.top / first.bottom)
