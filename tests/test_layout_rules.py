# ============================================================================
# tests/test_layout_rules.py       tie distance and wide-line spacing checks
# ============================================================================
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"

# GDS numbers of the kit's layer table (libs.tech/klayout/tech/sg13g2.lyp)
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def base():
    """A clean cell: N+ active 5 um from a contacted tie, one Metal1 line."""
    return {
        "Activ": [box(0, 0, 2, 2), box(7, 0, 9, 2)],
        "pSD": [box(-0.2, -0.2, 2.2, 2.2)],
        "Cont": [box(0.9, 0.9, 1.06, 1.06)],
        "Metal1": [box(0, 10, 0.2, 13), box(0.38, 10, 0.58, 13)],
    }


def write(folder, shapes, name="cell.gds", top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for b in boxes:
            cell.shapes(index).insert(b)
    path = Path(folder) / name
    layout.write(str(path))
    return path


def run(path, top="TOP"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top],
                            capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[2] == "violations":
            counts[words[0]] = int(words[1])
    return result.returncode, counts, result


def failing(counts):
    return sorted(rule for rule, n in counts.items() if n)


def with_shapes(**extra):
    shapes = base()
    for layer, boxes in extra.items():
        shapes[layer] = shapes.get(layer, []) + boxes
    return shapes


# ---- clean ------------------------------------------------------------------

def test_clean_layout_passes(tmp_path):
    code, counts, result = run(write(tmp_path, base()))
    assert code == 0, result.stdout + result.stderr
    assert "LU.b" in counts and "M1.e" in counts and "TM2.bR" in counts
    assert failing(counts) == []


# ---- LU.b -------------------------------------------------------------------

def far_active(reach):
    """N+ active whose farthest part lies reach um from the tie."""
    return with_shapes(Activ=[box(reach, 0, 2 + reach, 2)])


def test_active_25um_from_tie_fails(tmp_path):
    code, counts, _ = run(write(tmp_path, far_active(25.0)))
    assert code == 1
    assert failing(counts) == ["LU.b"]


def test_active_just_inside_20um_passes(tmp_path):
    code, counts, result = run(write(tmp_path, far_active(19.9)))
    assert code == 0, result.stdout


def test_active_just_past_20um_fails(tmp_path):
    code, counts, _ = run(write(tmp_path, far_active(20.1)))
    assert failing(counts) == ["LU.b"]


def test_tie_without_contact_ties_nothing(tmp_path):
    shapes = base()
    shapes.pop("Cont")
    code, counts, _ = run(write(tmp_path, shapes))
    assert failing(counts) == ["LU.b"]


def test_active_in_nwell_is_not_checked(tmp_path):
    shapes = far_active(25.0)
    shapes["NWell"] = [box(24, -2, 28, 4)]
    code, counts, result = run(write(tmp_path, shapes))
    assert code == 0, result.stdout


# ---- wide-line spacing ------------------------------------------------------

def pair(layer, width, space, run, other_width=0.2, y=20.0):
    """A line width wide and a neighbour space away beside it over run."""
    return {layer: [box(0, y, width, y + run), box(width + space, y, width + space + other_width, y + run)]}


@pytest.mark.parametrize("layer, width, space, run_um, other, rule", [
    ("Metal1", 1.0, 0.20, 2.0, 0.2, "M1.e"),
    ("Metal1", 12.0, 0.50, 12.0, 12.0, "M1.f"),
    ("Metal2", 0.5, 0.22, 2.0, 0.2, "M2.e"),
    ("Metal2", 12.0, 0.50, 12.0, 12.0, "M2.f"),
    ("Metal3", 0.5, 0.22, 2.0, 0.2, "M3.e"),
    ("Metal3", 12.0, 0.50, 12.0, 12.0, "M3.f"),
    ("Metal4", 0.5, 0.22, 2.0, 0.2, "M4.e"),
    ("Metal4", 12.0, 0.50, 12.0, 12.0, "M4.f"),
    ("Metal5", 0.5, 0.22, 2.0, 0.2, "M5.e"),
    ("Metal5", 12.0, 0.50, 12.0, 12.0, "M5.f"),
    ("TopMetal2", 6.0, 4.0, 60.0, 2.0, "TM2.bR"),
])
def test_wide_line_too_close_fails(tmp_path, layer, width, space, run_um, other, rule):
    code, counts, result = run_pair(tmp_path, layer, width, space, run_um, other)
    assert code == 1, result.stdout
    assert failing(counts) == [rule]


@pytest.mark.parametrize("layer, width, space, run_um, other", [
    ("Metal1", 1.0, 0.22, 2.0, 0.2),        # at the limit
    ("Metal1", 1.0, 0.20, 0.9, 0.2),        # parallel run not above 1 um
    ("Metal1", 0.3, 0.18, 2.0, 0.2),        # not wider than 0.3 um
    ("Metal2", 0.5, 0.24, 2.0, 0.2),
    ("Metal2", 0.39, 0.21, 2.0, 0.2),       # not wider than 0.39 um
    ("Metal3", 12.0, 0.60, 12.0, 12.0),
    ("Metal3", 12.0, 0.50, 9.0, 12.0),      # run not above 10 um
    ("TopMetal2", 6.0, 5.0, 60.0, 2.0),
    ("TopMetal2", 6.0, 4.0, 40.0, 2.0),     # run not above 50 um
])
def test_wide_line_just_clear_passes(tmp_path, layer, width, space, run_um, other):
    code, counts, result = run_pair(tmp_path, layer, width, space, run_um, other)
    assert code == 0, result.stdout
    assert failing(counts) == []


# A limit read as twice its value would refuse these; one read as half of it
# (or a space counted with the wrong sign) would pass the failing cases above.
def test_space_just_over_limit_is_not_doubled(tmp_path):
    code, counts, result = run_pair(tmp_path, "Metal1", 1.0, 0.23, 2.0, 0.2)
    assert code == 0, result.stdout


def test_space_of_half_the_limit_fails(tmp_path):
    code, counts, _ = run_pair(tmp_path, "Metal2", 0.5, 0.12, 2.0, 0.2)
    assert "M2.e" in failing(counts)


def test_narrow_lines_are_not_taken_for_wide(tmp_path):
    # two 0.2 um lines 0.2 um apart: a closing in place of the opening would
    # merge them into one wide shape and refuse its neighbour
    shapes = with_shapes(Metal1=[box(20, 0, 20.2, 5), box(20.4, 0, 20.6, 5), box(20.8, 0, 21.0, 5)])
    code, counts, result = run(write(tmp_path, shapes))
    assert code == 0, result.stdout


# ---- LU.b: the reach is 20 um, not 10 or 40, on either side -----------------

def test_active_15um_from_tie_passes(tmp_path):
    code, counts, result = run(write(tmp_path, far_active(15.0)))
    assert code == 0, result.stdout


def test_active_40um_from_tie_fails(tmp_path):
    code, counts, _ = run(write(tmp_path, far_active(40.0)))
    assert failing(counts) == ["LU.b"]


def test_active_left_of_tie_fails(tmp_path):
    shapes = with_shapes(Activ=[box(-27.0, 0, -25.0, 2)])
    code, counts, _ = run(write(tmp_path, shapes))
    assert failing(counts) == ["LU.b"]


def test_active_left_of_tie_within_reach_passes(tmp_path):
    shapes = with_shapes(Activ=[box(-19.0, 0, -17.0, 2)])
    code, counts, result = run(write(tmp_path, shapes))
    assert code == 0, result.stdout


def test_tie_in_a_subcell_counts(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    tie = layout.create_cell("TIE")
    for layer, b in (("Activ", box(0, 0, 2, 2)), ("pSD", box(-0.2, -0.2, 2.2, 2.2)),
                     ("Cont", box(0.9, 0.9, 1.06, 1.06))):
        tie.shapes(layout.layer(*LAYERS[layer])).insert(b)
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(30, 0))))
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(box(40, 0, 42, 2))
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(box(0, 10, 0.2, 13))
    path = tmp_path / "sub.gds"
    layout.write(str(path))
    code, counts, result = run(path)
    assert code == 0, result.stdout


def run_pair(tmp_path, layer, width, space, run_um, other):
    shapes = with_shapes(**pair(layer, width, space, run_um, other))
    return run(write(tmp_path, shapes))


# ---- inputs that cannot be checked ------------------------------------------

def test_missing_file_fails(tmp_path):
    code, counts, result = run(tmp_path / "absent.gds")
    assert code == 2
    assert "cannot check" in result.stderr


def test_missing_cell_fails(tmp_path):
    code, counts, result = run(write(tmp_path, base()), top="OTHER")
    assert code == 2


def test_layout_without_active_fails(tmp_path):
    shapes = base()
    shapes.pop("Activ")
    code, counts, result = run(write(tmp_path, shapes))
    assert code == 2


def test_layout_without_metal1_fails(tmp_path):
    shapes = base()
    shapes.pop("Metal1")
    code, counts, result = run(write(tmp_path, shapes))
    assert code == 2


def test_garbage_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"this is no GDS stream")
    code, counts, result = run(path)
    assert code == 2
    assert "cannot check" in result.stderr


def test_missing_kit_fails(tmp_path):
    path = write(tmp_path, base())
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "TOP"], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 2
    assert "cannot check" in result.stderr
