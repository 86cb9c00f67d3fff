import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import reconstruction  # noqa: E402
from quesar import measure, weights  # noqa: E402
from quesar.table import FRACTION, LIFT, WEIGHTS, CaseTable, reconstruct  # noqa: E402
from quesar_sim import design, whole  # noqa: E402


def binary_table():
    """The case table that reproduces binary weights: base of each case from b1..b3 less 4."""
    base = []
    for index in range(8):
        bits = [(index >> 2) & 1, (index >> 1) & 1, index & 1]
        base.append(FRACTION * (sum(w * b for w, b in zip(WEIGHTS, bits)) - 4))
    row = tuple(FRACTION * w for w in WEIGHTS[3:10])
    return CaseTable(base=tuple(base), weights=(row,) * 8)


def test_binary_table_gives_binary_codes():
    table = binary_table()
    generator = np.random.default_rng(3)
    for _ in range(200):
        bits = [int(b) for b in generator.integers(0, 2, 11)]
        assert reconstruct(bits, table) == reconstruct(bits)


def test_case_weights_and_rounding():
    table = binary_table()
    # case 010 with b4 worth 64.5 LSB and the base a quarter LSB up
    weights_010 = list(table.weights[2])
    weights_010[0] = FRACTION * 64 + FRACTION // 2
    rows = list(table.weights)
    rows[2] = tuple(weights_010)
    base = list(table.base)
    base[2] += FRACTION // 4
    shifted = CaseTable(base=tuple(base), weights=tuple(rows))
    bits = [0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0]
    # 256 + 64.5 + 0.25 - 4 = 316.75, rounded down
    assert reconstruct(bits, shifted) == 316
    assert reconstruct(bits[:10] + [1], shifted) == 317
    # another case keeps its binary weights
    assert reconstruct([1, 1, 0, 1] + [0] * 7, shifted) == 512 + 256 + 64 - 4


def test_case_table_clips_both_ends():
    table = binary_table()
    assert reconstruct([0] * 11, table) == 0
    assert reconstruct([1] * 11, table) == 1023


def test_case_table_needs_eight_full_cases():
    with pytest.raises(ValueError):
        CaseTable(base=(0,) * 7, weights=((0,) * 7,) * 7)
    with pytest.raises(ValueError):
        CaseTable(base=(0,) * 8, weights=((0,) * 6,) * 8)


def rtl_text(table):
    return reconstruction.function_text(table, ("tt", "ss_cold", "ff_hot"))


def test_rtl_table_reads_back(tmp_path):
    table = binary_table()
    path = tmp_path / "ctrl.sv"
    path.write_text("module x;\n" + rtl_text(table) + "endmodule\n")
    assert design.case_table(path) == table
    # the RTL holds every base lifted, so that its sums stay unsigned
    assert f"16'd{table.base[0] + LIFT * FRACTION}," in path.read_text()


def test_rtl_table_garbled(tmp_path):
    text = rtl_text(binary_table())
    path = tmp_path / "ctrl.sv"
    path.write_text(text.replace("3'd4:", "3'd5:"))
    with pytest.raises(ValueError):
        design.case_table(path)
    path.write_text(text.replace(", 12'd64}", "}", 1))
    with pytest.raises(ValueError):
        design.case_table(path)


def test_project_rtl_has_a_table():
    table = design.case_table()
    assert all(abs(w - FRACTION * nominal) < FRACTION * 2
               for row in table.weights for w, nominal in zip(row, WEIGHTS[3:10]))


def test_fit_finds_known_case_weights():
    # a drooping DAC: steps 4..10 of case c are (1 + 0.01 c) of binary, levels exact
    generator = np.random.default_rng(5)
    bits = generator.integers(0, 2, (4000, 11))
    lsb = 1e-3
    gain = 1 + 0.01 * (bits[:, 0] * 4 + bits[:, 1] * 2 + bits[:, 2])
    steps = np.array([256, 128, 64, 32, 16, 8, 4, 4, 2, 1], dtype=float)
    levels = ((2 * bits[:, :3] - 1) @ steps[:3] + gain * ((2 * bits[:, 3:10] - 1) @ steps[3:])) * lsb
    base, found = weights.fit_cases(bits, levels, np.full(len(bits), 256 * lsb))
    for index in range(4, 8):
        assert found[index] == pytest.approx(list(2 * steps[3:] * (1 + 0.01 * index)), abs=1e-6)
    # the base holds 511.5 LSB and the level with b4..b10 all 0
    assert base[5] == pytest.approx(511.5 + 256 - 128 + 64 - (1.05) * steps[3:].sum(), abs=1e-6)


def test_fit_refuses_short_or_garbled_ramps():
    with pytest.raises(ValueError):
        weights.fit_cases(np.zeros((10, 10)), np.zeros(10), np.ones(10))
    with pytest.raises(ValueError):
        weights.fit_cases(np.ones((10, 11)), np.zeros(10), np.ones(10))


def test_table_dac_of_binary_table_is_ideal():
    # A table's level lies 511.5 LSB below its code, so the binary table's own DAC is the binary
    # one moved down by half an LSB, and its codes change half an LSB early.
    table = binary_table()
    inputs = np.arange(-514 * 4, 514 * 4) / 4 + 0.125
    codes = [reconstruct(list(row), table) for row in reconstruction.table_dac(table, inputs)]
    assert np.array_equal(codes, np.clip(np.floor(inputs + 512.5), 0, 1023))


def test_bits_from_uses_the_frame_reconstruction():
    table = binary_table()
    rows = list(table.weights)
    rows[5] = tuple(w + FRACTION for w in rows[5])      # case 101: every later weight one LSB more
    shifted = CaseTable(base=table.base, weights=tuple(rows))
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1]
    residue = [0.5]
    for k, bit in enumerate(bits[:10]):
        residue.append(residue[-1] + (-1 if bit else 1) * 0.25 / 2 ** k)
    code = reconstruct(bits, shifted)
    assert code == reconstruct(bits) + 3
    assert whole.bits_from(residue, code, shifted) == bits
    with pytest.raises(measure.MeasureError):
        whole.bits_from(residue, code)
