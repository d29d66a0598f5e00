import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"
FIGURE = re.compile(r"^rules\.(\w+)\.(\w+) = (\S+)$")

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
M1 = METAL["Metal1"]

# A substrate tie of 2 x 2 um at the origin
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2))]


# Layout writing and script runs

def write_gds(path, shapes, dbu=0.001, cell="top"):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(capsys, *paths):
    code = rules.main([str(path) for path in paths])
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines[:-1]:
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line}"
        figures[match.group(2)] = float(match.group(3))
    return code, figures, lines[-1]


def measure(capsys, tmp_path, shapes, **options):
    path = write_gds(tmp_path / "cell.gds", shapes, **options)
    return run(capsys, path)


def passes(result):
    code, _, final = result
    return code == 0 and final == "rules: PASS"


def fails(result, rule):
    code, _, final = result
    return code == 1 and final.startswith("rules: FAIL") and f" {rule} " in final


def pair(layer, left_width, space, right_width, length=2.0, right_length=None):
    """Two lines side by side, the left one from x = 0, over y = 0 to length."""
    right_length = length if right_length is None else right_length
    left = (layer, (0, 0, left_width, length))
    right = (layer, (left_width + space, 0, left_width + space + right_width, right_length))
    return [left, right]


# LU.b

def nplus(x1, y1, x2, y2):
    return (ACTIV, (x1, y1, x2, y2))


def test_lub_clean_at_15um(capsys, tmp_path):
    result = measure(capsys, tmp_path, TIE + [nplus(17, 0, 18, 2)])
    assert passes(result)
    assert result[1]["lub_worst_um"] == pytest.approx(16.0, abs=0.005)
    assert result[1]["lub_violations"] == 0
    assert result[1]["lub_limit_um"] == 20


def test_lub_violation_at_25um(capsys, tmp_path):
    result = measure(capsys, tmp_path, TIE + [nplus(27, 0, 28, 2)])
    assert fails(result, "LU.b")
    assert result[1]["lub_worst_um"] == pytest.approx(26.0, abs=0.005)
    assert result[1]["lub_violations"] == 1


def test_lub_exactly_at_limit_passes(capsys, tmp_path):
    result = measure(capsys, tmp_path, TIE + [nplus(21, 0, 22, 2)])
    assert passes(result)
    assert result[1]["lub_worst_um"] == pytest.approx(20.0, abs=0.002)


def test_lub_every_part_of_a_long_strip(capsys, tmp_path):
    # The strip starts 5 um from the tie, but its far end is 25 um away
    result = measure(capsys, tmp_path, TIE + [nplus(7, 0.5, 27, 1.5)])
    assert fails(result, "LU.b")
    assert result[1]["lub_worst_um"] == pytest.approx(25.0, abs=0.005)


def test_lub_distance_is_euclidean_on_the_diagonal(capsys, tmp_path):
    # Nearest corner 21.2 um away, inside a 20 um square growth
    result = measure(capsys, tmp_path, TIE + [nplus(17, 17, 18, 18)])
    assert fails(result, "LU.b")
    assert result[1]["lub_worst_um"] == pytest.approx(math.hypot(16, 16), abs=0.005)


def test_lub_distance_is_euclidean_off_the_diagonal(capsys, tmp_path):
    # At 22.5 degrees an octagonal growth reaches 8 % too far, which would cover this spot at 21 um
    angle = math.radians(22.5)
    x, y = 2 + 20.8 * math.cos(angle), 2 + 20.8 * math.sin(angle)
    result = measure(capsys, tmp_path, TIE + [nplus(x, y, x + 0.2, y + 0.2)])
    assert fails(result, "LU.b")
    assert result[1]["lub_worst_um"] == pytest.approx(math.hypot(x - 1.8, y - 1.8), abs=0.005)


@pytest.mark.parametrize("flip", [False, True])
def test_lub_worst_of_two_regions_in_either_order(capsys, tmp_path, flip):
    near, far = nplus(10, 0, 11, 2), nplus(-19, 0, -18, 2)
    if flip:
        near, far = nplus(-9, 0, -8, 2), nplus(20, 0, 21, 2)
    for order, shapes in enumerate(([near, far], [far, near])):
        folder = tmp_path / str(order)
        folder.mkdir()
        result = measure(capsys, folder, TIE + shapes)
        assert passes(result)
        assert result[1]["lub_worst_um"] == pytest.approx(19.0, abs=0.005)


@pytest.mark.parametrize("flip", [False, True])
def test_lub_counts_each_violating_region(capsys, tmp_path, flip):
    shapes = [nplus(24, 0, 25, 2), nplus(-31, 0, -30, 2)]
    if flip:
        shapes = [nplus(-23, 0, -22, 2), nplus(32, 0, 33, 2)]
    for order, placed in enumerate((shapes, shapes[::-1])):
        folder = tmp_path / str(order)
        folder.mkdir()
        result = measure(capsys, folder, TIE + placed)
        assert fails(result, "LU.b")
        assert result[1]["lub_violations"] == 2
        assert result[1]["lub_worst_um"] == pytest.approx(31.0, abs=0.005)


def test_lub_ignores_nplus_in_nwell(capsys, tmp_path):
    result = measure(capsys, tmp_path, TIE + [nplus(40, 0, 41, 2), (NWELL, (39, -1, 42, 3))])
    assert passes(result)
    assert result[1]["lub_worst_um"] == 0


def test_lub_pplus_in_nwell_is_no_tie(capsys, tmp_path):
    result = measure(capsys, tmp_path, TIE + [(NWELL, (-1, -1, 3, 3)), nplus(7, 0, 8, 2)])
    assert fails(result, "LU.b")
    assert math.isinf(result[1]["lub_worst_um"])


def test_lub_leaves_out_the_gate(capsys, tmp_path):
    # GatPoly over the far 2 um of the Activ, so the farthest N+ is 19 um away
    result = measure(capsys, tmp_path, TIE + [nplus(17, 0, 23, 2), (GATPOLY, (21, -0.5, 23.5, 2.5))])
    assert passes(result)
    assert result[1]["lub_worst_um"] == pytest.approx(19.0, abs=0.005)


def test_lub_without_any_tie_fails(capsys, tmp_path):
    result = measure(capsys, tmp_path, [nplus(0, 0, 1, 1)])
    assert fails(result, "LU.b")
    assert math.isinf(result[1]["lub_worst_um"])


def test_lub_reads_subcells_flattened(capsys, tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 2))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 2))
    top.shapes(layout.layer(*PSD)).insert(db.DBox(0, 0, 2, 2))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(17.0, 0.0)))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R180, db.DVector(-23.0, 2.0))))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    result = run(capsys, path)
    assert fails(result, "LU.b")
    assert result[1]["lub_violations"] == 1
    assert result[1]["lub_worst_um"] == pytest.approx(24.0, abs=0.005)


# Wide-metal spacing, first tier on Metal1

def test_m1_wide_line_clean_at_025(capsys, tmp_path):
    result = measure(capsys, tmp_path, pair(M1, 0.5, 0.25, 0.16))
    assert passes(result)
    assert result[1]["m1_e_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert result[1]["m1_e_required_um"] == pytest.approx(0.22)
    assert result[1]["m1_e_violations"] == 0


def test_m1_wide_line_violation_at_020(capsys, tmp_path):
    result = measure(capsys, tmp_path, pair(M1, 0.5, 0.20, 0.16))
    assert fails(result, "M1.e")
    assert result[1]["m1_e_space_um"] == pytest.approx(0.20, abs=1e-6)
    assert result[1]["m1_e_violations"] == 1
    assert result[1]["wide_violations"] == 1


def test_m1_space_exactly_at_limit_passes(capsys, tmp_path):
    result = measure(capsys, tmp_path, pair(M1, 0.5, 0.22, 0.16))
    assert passes(result)
    assert result[1]["m1_e_space_um"] == pytest.approx(0.22, abs=1e-6)


@pytest.mark.parametrize("width, flagged", [(0.30, False), (0.31, True)])
def test_m1_width_must_exceed_030(capsys, tmp_path, width, flagged):
    result = measure(capsys, tmp_path, pair(M1, width, 0.20, 0.30))
    assert result[1]["m1_e_violations"] == (1 if flagged else 0)
    assert fails(result, "M1.e") if flagged else passes(result)


@pytest.mark.parametrize("run_um, flagged", [(0.9, False), (1.0, False), (1.1, True)])
def test_m1_run_must_exceed_1um(capsys, tmp_path, run_um, flagged):
    result = measure(capsys, tmp_path, pair(M1, 0.5, 0.20, 0.16, length=5, right_length=run_um))
    assert result[1]["m1_e_violations"] == (1 if flagged else 0)
    assert fails(result, "M1.e") if flagged else passes(result)


def test_m1_two_wide_lines_count_once(capsys, tmp_path):
    result = measure(capsys, tmp_path, pair(M1, 0.5, 0.20, 0.5))
    assert fails(result, "M1.e")
    assert result[1]["m1_e_violations"] == 1


def test_m1_notch_of_one_wide_shape(capsys, tmp_path):
    shapes = [(M1, (0, 0, 0.5, 3)), (M1, (0.5, 0, 0.7, 0.5)), (M1, (0.7, 0, 1.2, 3))]
    result = measure(capsys, tmp_path, shapes)
    assert fails(result, "M1.e")
    assert result[1]["m1_e_space_um"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("mirror", [False, True])
def test_m1_least_space_of_two_neighbours(capsys, tmp_path, mirror):
    spaces = (0.30, 0.25) if not mirror else (0.25, 0.30)
    shapes = [(M1, (0, 0, 0.5, 2)),
              (M1, (-spaces[0] - 0.16, 0, -spaces[0], 2)),
              (M1, (0.5 + spaces[1], 0, 0.66 + spaces[1], 2))]
    result = measure(capsys, tmp_path, shapes)
    assert passes(result)
    assert result[1]["m1_e_space_um"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("mirror", [False, True])
def test_m1_counts_each_violation(capsys, tmp_path, mirror):
    spaces = (0.21, 0.20) if not mirror else (0.20, 0.21)
    shapes = [(M1, (0, 0, 0.5, 2)),
              (M1, (-spaces[0] - 0.16, 0, -spaces[0], 2)),
              (M1, (0.5 + spaces[1], 0, 0.66 + spaces[1], 2))]
    result = measure(capsys, tmp_path, shapes)
    assert fails(result, "M1.e")
    assert result[1]["m1_e_violations"] == 2
    assert result[1]["m1_e_space_um"] == pytest.approx(0.20, abs=1e-6)


def test_m1_narrow_pair_is_not_flagged(capsys, tmp_path):
    result = measure(capsys, tmp_path, pair(M1, 0.16, 0.18, 0.16))
    assert passes(result)
    assert math.isinf(result[1]["m1_e_space_um"])


# First tier on Metal2 to Metal5

@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_mn_wide_line_space(capsys, tmp_path, metal):
    key = f"m{metal[-1]}_e"
    layer = METAL[metal]

    clean = measure(capsys, tmp_path, pair(layer, 0.5, 0.24, 0.2))
    assert passes(clean)
    assert clean[1][f"{key}_space_um"] == pytest.approx(0.24, abs=1e-6)
    assert clean[1][f"{key}_required_um"] == pytest.approx(0.24)

    # 0.22 um would pass on Metal1
    tight = measure(capsys, tmp_path, pair(layer, 0.5, 0.22, 0.2))
    assert fails(tight, metal.replace("Metal", "M") + ".e")
    assert tight[1][f"{key}_space_um"] == pytest.approx(0.22, abs=1e-6)
    assert tight[1][f"{key}_violations"] == 1
    assert tight[1]["m1_e_violations"] == 0

    # 0.35 um is wide on Metal1 only
    narrow = measure(capsys, tmp_path, pair(layer, 0.35, 0.22, 0.2))
    assert passes(narrow)
    assert math.isinf(narrow[1][f"{key}_space_um"])


def test_mn_on_a_coarse_grid(capsys, tmp_path):
    # 0.39 um halves to 0.195 um, which a 10 nm grid cannot hold
    tight = measure(capsys, tmp_path, pair(METAL["Metal2"], 0.4, 0.23, 0.2), dbu=0.01)
    assert fails(tight, "M2.e")
    assert tight[1]["m2_e_space_um"] == pytest.approx(0.23, abs=1e-6)
    narrow = measure(capsys, tmp_path, pair(METAL["Metal2"], 0.39, 0.23, 0.2), dbu=0.01)
    assert passes(narrow)


# Second tier, 0.6 um beside lines wider than 10 um over more than 10 um

@pytest.mark.parametrize("metal", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_very_wide_line_space(capsys, tmp_path, metal):
    key = f"m{metal[-1]}_f"
    rule = metal.replace("Metal", "M") + ".f"
    layer = METAL[metal]

    clean = measure(capsys, tmp_path, pair(layer, 12, 0.6, 0.5, length=20))
    assert passes(clean)
    assert clean[1][f"{key}_space_um"] == pytest.approx(0.6, abs=1e-6)
    assert clean[1][f"{key}_required_um"] == pytest.approx(0.6)

    tight = measure(capsys, tmp_path, pair(layer, 12, 0.5, 0.5, length=20))
    assert fails(tight, rule)
    assert tight[1][f"{key}_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert tight[1][f"{key}_violations"] == 1
    assert tight[1][f"m{metal[-1]}_e_violations"] == 0

    for shapes in (pair(layer, 9.9, 0.5, 0.5, length=20),
                   pair(layer, 12, 0.5, 0.5, length=20, right_length=9)):
        result = measure(capsys, tmp_path, shapes)
        assert passes(result)
        assert result[1][f"{key}_violations"] == 0


# TopMetal2, 5 um beside lines wider than 5 um over more than 50 um

def test_topmetal2_wide_line_space(capsys, tmp_path):
    layer = METAL["TopMetal2"]

    clean = measure(capsys, tmp_path, pair(layer, 6, 5, 2, length=60))
    assert passes(clean)
    assert clean[1]["tm2_br_space_um"] == pytest.approx(5.0, abs=1e-6)
    assert clean[1]["tm2_br_required_um"] == pytest.approx(5.0)

    tight = measure(capsys, tmp_path, pair(layer, 6, 4, 2, length=60))
    assert fails(tight, "TM2.bR")
    assert tight[1]["tm2_br_space_um"] == pytest.approx(4.0, abs=1e-6)
    assert tight[1]["tm2_br_violations"] == 1

    for shapes in (pair(layer, 4.5, 4, 4.5, length=60),
                   pair(layer, 6, 4, 2, length=60, right_length=40)):
        result = measure(capsys, tmp_path, shapes)
        assert passes(result)
        assert result[1]["tm2_br_violations"] == 0


def test_topmetal2_not_checked_in_inductor(capsys, tmp_path):
    shapes = pair(METAL["TopMetal2"], 6, 4, 2, length=60) + [(IND, (-1, -1, 13, 61))]
    result = measure(capsys, tmp_path, shapes)
    assert passes(result)


# Inputs that must fail

def test_output_names_the_cell(capsys, tmp_path):
    path = write_gds(tmp_path / "dincap_gain.gds", TIE + [nplus(17, 0, 18, 2)])
    rules.main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rules: PASS"
    assert all(line.startswith("rules.dincap_gain.") for line in lines[:-1])
    assert len(lines) == 1 + 3 + 3 * len(rules.SPACING_RULES) + 1


def test_missing_file(capsys, tmp_path):
    code, figures, final = run(capsys, tmp_path / "absent.gds")
    assert code != 0 and final.startswith("rules: FAIL") and not figures


def test_empty_file(capsys, tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"")
    code, _, final = run(capsys, path)
    assert code != 0 and "empty" in final


def test_garbled_file(capsys, tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, _, final = run(capsys, path)
    assert code != 0 and final.startswith("rules: FAIL")


def test_garbled_after_header(capsys, tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(8).randbytes(4096))
    code, _, final = run(capsys, path)
    assert code != 0 and "unreadable" in final


def test_truncated_file(capsys, tmp_path):
    path = write_gds(tmp_path / "cell.gds", TIE + [nplus(17, 0, 18, 2)])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, _, final = run(capsys, path)
    assert code != 0 and "unreadable" in final


def test_other_layout_format(capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    path = tmp_path / "cell.gds"
    layout.write(str(path), options)
    code, _, final = run(capsys, path)
    assert code != 0 and "not a GDS" in final


def test_two_top_cells(capsys, tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    code, _, final = run(capsys, path)
    assert code != 0 and "2 top cells" in final


def test_top_cell_without_shapes(capsys, tmp_path):
    path = write_gds(tmp_path / "cell.gds", [])
    code, _, final = run(capsys, path)
    assert code != 0 and "holds no shapes" in final


def test_good_file_beside_missing_one(capsys, tmp_path):
    path = write_gds(tmp_path / "good.gds", TIE + [nplus(17, 0, 18, 2)])
    code, figures, final = run(capsys, path, tmp_path / "absent.gds")
    assert code != 0 and "absent.gds missing" in final
    assert figures["lub_worst_um"] == pytest.approx(16.0, abs=0.005)


def test_no_file_given(capsys):
    code = rules.main([])
    assert code != 0
    assert capsys.readouterr().out.strip().startswith("rules: FAIL")


# The command itself

def test_command_exit_codes(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", pair(M1, 0.5, 0.25, 0.16))
    tight = write_gds(tmp_path / "tight.gds", pair(M1, 0.5, 0.20, 0.16))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")

    def command(*paths):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                              capture_output=True, text=True, timeout=120)

    assert command(clean).returncode == 0
    assert command(tight).returncode == 1
    assert command(garbled).returncode == 1
    assert command(clean, tmp_path / "absent.gds").returncode == 1
    assert command().returncode != 0
