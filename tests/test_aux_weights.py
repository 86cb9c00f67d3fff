import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import aux_weights  # noqa: E402
from dataclasses import replace  # noqa: E402

from quesar_sim import design, netlist  # noqa: E402

LOG = ("model: aux weights in Cu, ideal at this corner / drawn: 0: {0} / +0.241, 1: -0.259 / -0.241, "
       "2: +0.136 / +0.165, 3: -0.396 / -0.346, 4: +0.066 / +0.062, 5: +0.244 / +0.233, 6: +0.119 / +0.115, "
       "7: -0.302 / -0.306, 8: -0.147 / -0.149, 9: +0.157 / +0.156, 10: +0.077 / +0.078, 11: +0.139 / +0.139, "
       "12: +0.165 / +0.164\n")


def runs(tmp_path, first_values):
    for corner, value in zip(aux_weights.CORNERS, first_values):
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG.format(value))
    return tmp_path


def test_the_choice_is_the_midpoint_and_the_residue_the_half_range(tmp_path):
    # unequal values in every order: the lowest at ss_cold, the highest at ff_hot, and the reverse
    for values, low, high in ((("+0.200", "+0.165", "+0.229"), 0.165, 0.229),
                              (("+0.200", "+0.229", "+0.165"), 0.165, 0.229)):
        folder = tmp_path / values[1]
        chosen = aux_weights.choose(aux_weights.ideal_weights(runs(folder, values)))
        assert chosen[0] == pytest.approx(((low + high) / 2, (high - low) / 2))
        assert chosen[3] == pytest.approx((-0.396, 0.0))
        assert chosen[12] == pytest.approx((0.165, 0.0))


def test_a_sign_change_or_a_missing_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        aux_weights.choose(aux_weights.ideal_weights(runs(tmp_path / "a", ("+0.200", "-0.010", "+0.229"))))
    folder = runs(tmp_path / "b", ("+0.2", "+0.2", "+0.2"))
    (folder / "model" / "tt" / "command.log").write_text("model: nothing here\n")
    with pytest.raises(SystemExit):
        aux_weights.ideal_weights(folder)


def test_the_shunt_gives_back_its_coupling():
    drawn = design.from_netlist("typ")
    for attenuator in drawn.aux:
        target = 1.1 * attenuator.coupling
        side = aux_weights.shunt_side(attenuator, target, 0.2e-15)
        assert abs(side - round(side / aux_weights.GRID) * aux_weights.GRID) < 1e-9
        shunt = netlist.AREA["typ"] * side ** 2 + netlist.EDGE * 4 * side + 0.2e-15
        resized = replace(attenuator, shunt=shunt)
        assert resized.coupling == pytest.approx(target, rel=0.01)
    # a coupling twice as large needs a smaller shunt
    first = drawn.aux[0]
    assert aux_weights.shunt_side(first, 2 * first.coupling, 0.2e-15) < aux_weights.shunt_side(first, first.coupling, 0.2e-15)


def test_main_sizes_every_value(tmp_path, capsys, monkeypatch):
    folder = runs(tmp_path / "main", ("+0.200", "+0.165", "+0.229"))
    monkeypatch.setattr(sys, "argv", ["aux_weights.py", "--runs", str(folder)])
    aux_weights.main()
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line[:1].isdigit()]
    assert [int(row[0]) for row in rows] == list(range(aux_weights.VALUES))
    assert all(float(row[3]) >= aux_weights.SMALLEST for row in rows)
