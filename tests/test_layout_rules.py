import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

METAL1 = rules.METALS["Metal1"]
METAL2 = rules.METALS["Metal2"]
METAL3 = rules.METALS["Metal3"]
TOPMETAL2 = rules.METALS["TopMetal2"]

# Every layout carries a tie and a short Metal1 line, so both rules can be decided.
TIE = [(rules.ACTIV, (0, 0, 1, 1)), (rules.PSD, (-0.2, -0.2, 1.2, 1.2))]
WIRE = [(METAL1, (0, -5, 5, -4.8))]


def draw(path, shapes, top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(capsys, path, *options):
    status = rules.main([path, *options])
    output = capsys.readouterr().out
    counts = {name: int(value) for name, value in
              re.findall(r"^(LU\.b|wide-metal spacing): (\d+) violation", output, re.M)}
    return status, counts, output


def n_plus(far):
    """N+ area level with the tie whose farthest edge lies far um from it."""
    return [(rules.ACTIV, (1 + far - 2, 0, 1 + far, 1))]


def lines(layer, width, space, run_length, neighbour_width=0.2):
    """A wide line and a neighbour above it over a common run."""
    return [(layer, (0, 10, run_length, 10 + width)),
            (layer, (0, 10 + width + space, run_length, 10 + width + space + neighbour_width))]


# CLEAN LAYOUT

def test_clean_layout_passes(tmp_path, capsys):
    shapes = TIE + WIRE + n_plus(15) + lines(METAL2, 0.5, 0.3, 5)
    shapes += [(rules.NWELL, (-10, 30, 40, 60)), (rules.ACTIV, (0, 40, 5, 41))]
    shapes += [(TOPMETAL2, (0, 100, 80, 106)), (TOPMETAL2, (0, 111, 80, 113))]
    status, counts, output = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert status == 0, output
    assert counts == {"LU.b": 0, "wide-metal spacing": 0}


def test_command_line_exit_codes(tmp_path):
    clean = draw(tmp_path / "clean.gds", TIE + WIRE + n_plus(19))
    broken = draw(tmp_path / "broken.gds", TIE + WIRE + n_plus(21))
    assert subprocess.run([sys.executable, str(SCRIPT), clean]).returncode == 0
    assert subprocess.run([sys.executable, str(SCRIPT), broken, "--top", "core"]).returncode == 1


# LU.B

@pytest.mark.parametrize("far, expected", [(19, 0), (20, 0), (21, 1)])
def test_n_plus_distance_to_tie(tmp_path, capsys, far, expected):
    status, counts, output = run(capsys, draw(tmp_path / "core.gds", TIE + WIRE + n_plus(far)))
    assert counts["LU.b"] == expected, output
    assert status == (1 if expected else 0)


def test_n_plus_diagonal_to_tie(tmp_path, capsys):
    # far corners 19.80 and 20.08 um from the tie corner
    near = [(rules.ACTIV, (14, 14, 15, 15))]
    far = [(rules.ACTIV, (14.2, 14.2, 15.2, 15.2))]
    assert run(capsys, draw(tmp_path / "near.gds", TIE + WIRE + near))[1]["LU.b"] == 0
    assert run(capsys, draw(tmp_path / "far.gds", TIE + WIRE + far))[1]["LU.b"] == 1


def test_n_plus_partly_out_of_reach(tmp_path, capsys):
    strip = [(rules.ACTIV, (5, 0, 26, 1))]
    status, counts, output = run(capsys, draw(tmp_path / "core.gds", TIE + WIRE + strip))
    assert counts["LU.b"] == 1 and status == 1
    assert "(21.000, 0.000) to (26.000, 1.000) um" in output


def test_n_plus_without_any_tie(tmp_path, capsys):
    status, counts, _ = run(capsys, draw(tmp_path / "core.gds", WIRE + n_plus(3)))
    assert counts["LU.b"] == 1 and status == 1


def test_n_plus_in_nwell_needs_no_tie(tmp_path, capsys):
    shapes = TIE + WIRE + n_plus(40) + [(rules.NWELL, (30, -5, 50, 5))]
    status, counts, _ = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert counts["LU.b"] == 0 and status == 0


def test_tie_under_nwell_is_no_tie(tmp_path, capsys):
    shapes = TIE + WIRE + n_plus(3) + [(rules.NWELL, (-2, -2, 2, 2))]
    assert run(capsys, draw(tmp_path / "core.gds", shapes))[1]["LU.b"] == 1


# WIDE-METAL SPACING

@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_wide_line(tmp_path, capsys, space, expected):
    shapes = TIE + WIRE + lines(METAL2, 0.5, space, 2)
    status, counts, output = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert counts["wide-metal spacing"] == expected, output
    assert status == (1 if expected else 0)
    if expected:
        assert "Mn.e on Metal2: space 0.230 um < 0.24 um" in output


@pytest.mark.parametrize("width, run_length", [(0.39, 2), (0.5, 1.0)])
def test_metal2_rule_needs_width_and_run(tmp_path, capsys, width, run_length):
    shapes = TIE + WIRE + lines(METAL2, width, 0.23, run_length)
    assert run(capsys, draw(tmp_path / "core.gds", shapes))[1]["wide-metal spacing"] == 0


def test_two_wide_lines_count_once(tmp_path, capsys):
    shapes = TIE + WIRE + lines(METAL2, 0.5, 0.23, 2, neighbour_width=0.5)
    assert run(capsys, draw(tmp_path / "core.gds", shapes))[1]["wide-metal spacing"] == 1


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line(tmp_path, capsys, space, expected):
    shapes = TIE + WIRE + lines(METAL1, 0.31, space, 2)
    assert run(capsys, draw(tmp_path / "core.gds", shapes))[1]["wide-metal spacing"] == expected


@pytest.mark.parametrize("space, expected", [(0.55, 1), (0.65, 0)])
def test_metal3_very_wide_line(tmp_path, capsys, space, expected):
    shapes = TIE + WIRE + lines(METAL3, 12, space, 12)
    status, counts, output = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert counts["wide-metal spacing"] == expected, output
    if expected:
        assert "Mn.f on Metal3" in output


@pytest.mark.parametrize("width, space, run_length, expected", [
    (6, 4.9, 60, 1), (6, 5.1, 60, 0), (5, 4.9, 60, 0), (6, 4.9, 50, 0)])
def test_topmetal2_wide_line(tmp_path, capsys, width, space, run_length, expected):
    shapes = TIE + WIRE + lines(TOPMETAL2, width, space, run_length, neighbour_width=2)
    status, counts, output = run(capsys, draw(tmp_path / "core.gds", shapes))
    assert counts["wide-metal spacing"] == expected, output
    assert status == (1 if expected else 0)


# LAYOUTS THAT CANNOT BE CHECKED

def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "core.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main([str(path)]) != 0


def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "core.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_empty_top_cell_fails(tmp_path, capsys):
    assert rules.main([draw(tmp_path / "core.gds", [])]) != 0


def test_unknown_top_cell_fails(tmp_path, capsys):
    assert rules.main([draw(tmp_path / "core.gds", TIE + WIRE), "--top", "ladder"]) != 0


def test_several_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name in ("core", "ladder"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "core.gds")
    layout.write(path)
    assert rules.main([path]) != 0
    assert "2 top cells" in capsys.readouterr().err


def test_layout_without_activ_fails(tmp_path, capsys):
    status, counts, output = run(capsys, draw(tmp_path / "core.gds", WIRE))
    assert status != 0
    assert "LU.b: not measured" in output


def test_layout_without_metal_fails(tmp_path, capsys):
    status, counts, output = run(capsys, draw(tmp_path / "core.gds", TIE + n_plus(5)))
    assert status != 0
    assert "wide-metal spacing: not measured" in output
