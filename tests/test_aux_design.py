import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from quesar import weights  # noqa: E402
from quesar_sim import characterize, design  # noqa: E402

# The drawn couplings are the midpoints of the fitted model's ideal weights over three corners. This
# test takes the model from the cells' capacitors alone (typical corner, the characterisation's
# first guess of the top plate's transistor load, no driver charge), which puts the ideal weights
# up to about 0.08 Cu from the drawn ones; a value drawn for another coupling is 0.15 Cu or more off.
TOLERANCE = 0.12             # unit capacitors


def test_every_aux_value_makes_its_step_binary():
    base = design.from_netlist("typ")
    model = replace(base, top_parasitic=base.top_parasitic + characterize.GUESS_TOP_LOAD)
    unit = model.split[-1]
    ideal = weights.ideal(model, 0.8)
    drawn = [(-a.coupling if against else a.coupling) for a, against in zip(model.aux, model.aux_against)]
    off = {value: (i - d) / unit for value, (i, d) in enumerate(zip(ideal, drawn))}
    wrong = {value: round(error, 3) for value, error in off.items() if abs(error) > TOLERANCE}
    assert not wrong, f"aux values whose drawn coupling is off its step's ideal weight, in Cu: {wrong}"
