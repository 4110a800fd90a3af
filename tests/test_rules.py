import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


rules = module("rules")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(tmp_path, boxes, name="case.gds"):
    cell = gdstk.Cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


def run(path, capsys, *extra):
    code = rules.main([str(path), *extra])
    return code, capsys.readouterr().out


# latch-up ties

def test_tie_just_inside_passes(tmp_path, capsys):
    path = write(tmp_path, [(ACTIV, (0, 0, 1, 1)), *tie(19.9, 0, 21, 1)])
    code, out = run(path, capsys)
    assert code == 0
    assert "from a tie 19.90 um" in out


def test_tie_too_far_fails(tmp_path, capsys):
    path = write(tmp_path, [(ACTIV, (0, 0, 1, 1)), *tie(20.2, 0, 21, 1)])
    code, out = run(path, capsys)
    assert code == 1
    assert "LU.b" in out and "violation: N+" in out


def test_no_tie_at_all_fails(tmp_path, capsys):
    code, out = run(write(tmp_path, [(ACTIV, (0, 0, 1, 1))]), capsys)
    assert code == 1
    assert "no tie" in out


def test_nplus_in_a_well_needs_no_substrate_tie(tmp_path, capsys):
    path = write(tmp_path, [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2)), *tie(40, 0, 41, 1)])
    code, _ = run(path, capsys)
    assert code == 0


@pytest.mark.parametrize("near, far", [(5.0, 15.0), (15.0, 5.0)])
def test_farthest_nplus_is_reported_in_either_order(tmp_path, capsys, near, far):
    boxes = [*tie(0, 0, 1, 1), (ACTIV, (1 + near, 0, 2 + near, 1)), (ACTIV, (0, -1 - far, 1, -far))]
    code, out = run(write(tmp_path, boxes), capsys)
    assert code == 0
    assert "from a tie 16.00 um" in out


# wide-line spacing

@pytest.mark.parametrize("layer, width, space, run_length, expected", [
    (METAL1, 0.50, 0.20, 5.0, 1),     # M1.e
    (METAL1, 0.50, 0.23, 5.0, 0),
    (METAL1, 0.28, 0.20, 5.0, 0),     # neither line wide
    (METAL1, 0.50, 0.20, 0.9, 0),     # run too short
    (METAL3, 0.50, 0.23, 5.0, 1),     # Mn.e
    (METAL3, 0.50, 0.25, 5.0, 0),
    (METAL2, 11.0, 0.50, 12.0, 1),    # Mn.f
    (METAL2, 11.0, 0.61, 12.0, 0),
    (METAL1, 11.0, 0.50, 12.0, 1),    # M1.f
    (TOPMETAL2, 6.0, 4.5, 60.0, 1),   # TopMetal2
    (TOPMETAL2, 6.0, 5.1, 60.0, 0),
    (TOPMETAL2, 6.0, 4.5, 45.0, 0),
])
def test_wide_line_spacing(tmp_path, capsys, layer, width, space, run_length, expected):
    neighbour = 2.5 if layer == TOPMETAL2 else 0.2
    boxes = [(layer, (0, 0, width, run_length)),
             (layer, (width + space, 0, width + space + neighbour, run_length))]
    code, out = run(write(tmp_path, boxes), capsys)
    assert code == expected, out
    assert "least space over a run above" in out


@pytest.mark.parametrize("left, right", [(0.30, 0.25), (0.25, 0.30)])
def test_least_space_is_reported_in_either_order(tmp_path, capsys, left, right):
    boxes = [(METAL2, (0, 0, 1, 5)), (METAL2, (-left - 0.2, 0, -left, 5)), (METAL2, (1 + right, 0, 1.2 + right, 5))]
    code, out = run(write(tmp_path, boxes), capsys)
    assert code == 0
    assert "least space over a run above 1 um 0.250 um" in out


def test_notched_wide_shape_measures_only_its_wide_part(tmp_path, capsys):
    # the narrow tail of an L is not wider than 0.3 um, so the 0.20 um beside it is legal
    boxes = [(METAL1, (0, 0, 2, 2)), (METAL1, (0, 2, 0.25, 6)), (METAL1, (0.45, 2.5, 0.65, 6))]
    code, out = run(write(tmp_path, boxes), capsys)
    assert code == 0, out


# unreadable input

def test_missing_file_fails(tmp_path, capsys):
    code = rules.main([str(tmp_path / "none.gds")])
    assert code == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + bytes(range(200)))
    assert rules.main([str(path)]) == 2


def test_missing_layer_fails(tmp_path, capsys):
    path = write(tmp_path, [(METAL1, (0, 0, 1, 1))])
    code, _ = run(path, capsys, "--need", "Activ")
    assert code == 2


def test_diagonal_edge_fails(tmp_path, capsys):
    cell = gdstk.Cell("case")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (0, 2)], layer=8))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / "diagonal.gds"
    library.write_gds(str(path))
    assert rules.main([str(path)]) == 2


# the drawn core

def test_built_core_passes(tmp_path, capsys):
    core = module("twiga_core")
    path = tmp_path / "twiga_core.gds"
    assert core.main(["--output", str(path)]) == 0
    code, out = run(path, capsys, "--need", "Activ", "pSD", "Metal1", "Metal2", "Metal5")
    assert code == 0, out


def test_core_script_refuses_params_without_a_size(tmp_path, capsys):
    core = module("twiga_core")
    params = tmp_path / "params.spice"
    params.write_text(".param m1_ng=14\n")
    assert core.main(["--params", str(params), "--output", str(tmp_path / "core.gds")]) == 1
    assert "has no" in capsys.readouterr().err
    assert not (tmp_path / "core.gds").exists()
