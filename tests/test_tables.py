import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import tables  # noqa: E402

# Two square-law devices: ID = k/2 (VGS - VT)^2, gm = k (VGS - VT), gds = lambda ID, so gm/ID = 2 / (VGS - VT).
DEVICES = [
    {"length": 0.13, "vt": 0.4, "k": 200e-6, "lam": 0.1, "cgg": 2e-15},
    {"length": 1.0, "vt": 0.5, "k": 50e-6, "lam": 0.02, "cgg": 10e-15},
]
WIDTH = 2.0


def square_law(sign=1):
    """A sweep and its wrdata vectors (ids, gm, gds, cgg per device); sign -1 gives a PMOS-like sweep."""
    sweep = np.round(np.arange(0, 241) * 0.005, 6)
    vectors = []
    for device in DEVICES:
        overdrive = np.clip(sweep - device["vt"], 0, None)
        ids = device["k"] / 2 * overdrive ** 2
        vectors += [sign * ids, device["k"] * overdrive, device["lam"] * ids, np.full_like(sweep, device["cgg"])]
    return sign * sweep, np.column_stack(vectors)


def write_wrdata(path, sweep, vectors):
    columns = []
    for index in range(vectors.shape[1]):
        columns += [sweep, vectors[:, index]]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def rows_of(sweep, vectors, targets=(4, 10)):
    rows = tables.gmid_rows(sweep, vectors, lengths=[d["length"] for d in DEVICES], width=WIDTH, targets=targets)
    return {(row[0], row[1]): row[2:] for row in rows}


# GM/ID BY HAND
# device 1 at gm/ID = 10: VGS 0.6 V, ID 4 uA (2 uA/um), gm 40 uS, fT 40u / (2 pi 2f) = 3.183 GHz, gm/gds 100
# device 1 at gm/ID = 4: VGS 0.9 V, ID 25 uA (12.5 uA/um), gm 100 uS, fT 7.958 GHz, gm/gds 40
# device 2 at gm/ID = 10: VGS 0.7 V, ID 1 uA (0.5 uA/um), gm 10 uS, fT 0.1592 GHz, gm/gds 500
# device 2 at gm/ID = 4: VGS 1.0 V, ID 6.25 uA (3.125 uA/um), gm 25 uS, fT 0.3979 GHz, gm/gds 200
EXPECTED = {
    (0.13, 10.0): (0.6, 2.0, 3.1831, 100.0),
    (0.13, 4.0): (0.9, 12.5, 7.9577, 40.0),
    (1.0, 10.0): (0.7, 0.5, 0.15915, 500.0),
    (1.0, 4.0): (1.0, 3.125, 0.39789, 200.0),
}


def test_square_law_rows(tmp_path):
    sweep, vectors = tables.read_wrdata(write_wrdata(tmp_path / "gmid.txt", *square_law()), 8)
    found = rows_of(sweep, vectors)
    assert set(found) == set(EXPECTED)
    for key, values in EXPECTED.items():
        assert found[key] == pytest.approx(values, rel=2e-3), key


def test_pmos_signs_give_the_same_rows(tmp_path):
    sweep, vectors = tables.read_wrdata(write_wrdata(tmp_path / "gmid.txt", *square_law(sign=-1)), 8)
    found = rows_of(sweep, vectors)
    for key, values in EXPECTED.items():
        assert found[key] == pytest.approx(values, rel=2e-3), key


def test_between_sweep_points(tmp_path):
    # gm/ID = 22 falls between two points of the sweep: VGS - VT = 2/22
    sweep, vectors = square_law()
    found = rows_of(sweep, vectors, targets=[22])
    assert found[0.13, 22.0][0] == pytest.approx(0.4 + 2 / 22, abs=1e-4)
    assert found[0.13, 22.0][1] == pytest.approx(200e-6 / 2 * (2 / 22) ** 2 / WIDTH * 1e6, rel=1e-2)


@pytest.mark.parametrize("order", [[0, 1, 3, 2, 4, 5, 6, 7], [4, 5, 6, 7, 0, 1, 2, 3]])
def test_swapped_vectors_change_the_rows(order):
    sweep, vectors = square_law()
    assert rows_of(sweep, vectors[:, order])[0.13, 10.0] != pytest.approx(EXPECTED[0.13, 10.0], rel=2e-3)


def test_current_and_gm_swapped_reach_no_target():
    sweep, vectors = square_law()
    with pytest.raises(tables.TableError):
        rows_of(sweep, vectors[:, [1, 0, 2, 3, 4, 5, 6, 7]])


def test_leakage_at_the_low_end_is_left_out():
    # a leakage floor makes gm/ID rise from 0 at the start of the sweep before it falls
    sweep, vectors = square_law()
    vectors[:, 0] += 1e-9
    assert rows_of(sweep, vectors)[0.13, 10.0] == pytest.approx(EXPECTED[0.13, 10.0], rel=2e-3)


def test_wrong_vector_count_fails():
    sweep, vectors = square_law()
    with pytest.raises(tables.TableError):
        tables.gmid_rows(sweep, vectors[:, :7], lengths=[0.13, 1.0])


def test_device_without_current_fails():
    sweep, vectors = square_law()
    vectors[:, 4] = 0
    with pytest.raises(tables.TableError):
        rows_of(sweep, vectors)


# WRDATA FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_wrdata(tmp_path / "gmid.txt", 8)


@pytest.mark.parametrize("damage", ["word", "short_row", "nan", "columns", "scale", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = write_wrdata(tmp_path / "gmid.txt", *square_law())
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[10] = lines[10].replace(lines[10].split()[3], "abc", 1)
    elif damage == "short_row":
        lines[10] = " ".join(lines[10].split()[:-1])
    elif damage == "nan":
        lines[10] = lines[10].replace(lines[10].split()[3], "nan", 1)
    elif damage == "scale":
        words = lines[10].split()
        words[2] = "9.9e-01"
        lines[10] = " ".join(words)
    elif damage == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")
    count = 9 if damage == "columns" else 8
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path, count)


# DRIVER DELAY
def driver_log():
    lines = ["tf_w0p3_c10         =  7.880000e-11 targ=  1.104e-09 trig=  1.025e-09"]
    for index, (width, load) in enumerate((w, c) for w in tables.DRIVER_WIDTHS for c in tables.DRIVER_LOADS):
        lines.append(f"{tables.driver_name('fall', width, load)} = {10 + index:.6e}")
        lines.append(f"{tables.driver_name('rise', width, load)} = {100 + index:.6e}")
    return "\n".join(lines) + "\n"


def test_driver_rows_keep_fall_and_rise_apart():
    rows = tables.driver_rows(tables.read_figures(driver_log()))
    assert len(rows) == len(tables.DRIVER_WIDTHS) * len(tables.DRIVER_LOADS)
    assert rows[0] == (0.3, 10, 10.0, 100.0)
    assert rows[-1] == (4.8, 300, 29.0, 119.0)


def test_driver_names_are_those_of_the_deck():
    deck = (ROOT / "benches" / "tables" / "driver_delay.sp").read_text()
    printed = set(re.findall(r"^print (\w+) (\w+)$", deck, re.M))
    wanted = {(tables.driver_name("fall", w, c), tables.driver_name("rise", w, c))
              for w in tables.DRIVER_WIDTHS for c in tables.DRIVER_LOADS}
    assert printed == wanted


def test_gmid_decks_hold_the_table_sizes():
    for kind in ("nmos", "pmos"):
        deck = (ROOT / "benches" / "tables" / f"gmid_{kind}.sp").read_text()
        devices = re.findall(r"^XM\d+ d g 0 0 sg13_lv_(\w+) w=([0-9.]+)u l=([0-9.]+)u", deck, re.M)
        assert [(name, float(w), float(l)) for name, w, l in devices] == \
            [(kind, tables.WIDTH, length) for length in tables.LENGTHS]
        assert re.search(rf"^VD d 0 {'-' if kind == 'pmos' else ''}{tables.VDS}$", deck, re.M)


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled", "nan"])
def test_damaged_driver_log_fails(damage):
    text = driver_log()
    name = tables.driver_name("rise", 1.2, 100)
    if damage == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith(name))
    elif damage == "twice":
        text += f"{name} = 5.0\n"
    elif damage == "garbled":
        text = text.replace(f"{name} = ", f"{name} = x", 1)
    elif damage == "nan":
        text = re.sub(rf"^{name} = .*$", f"{name} = nan", text, flags=re.M)
    with pytest.raises(tables.TableError):
        tables.driver_rows(tables.read_figures(text))


def test_missing_driver_log_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.driver_table(tmp_path / "run.log")
