import tomllib
from pathlib import Path

import gdstk
import pytest

from ubmorph.licon9 import Licon9Error, check_gds, main
from ubmorph.rules import load_rules

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def write_case(name, rules, folder, reverse=False):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    cell = gdstk.Cell(name)
    for layer, boxes in case.get("rectangles", {}).items():
        number, datatype = rules.layer(layer)
        for x0, y0, x1, y1 in reversed(boxes) if reverse else boxes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, polygons in case.get("polygons", {}).items():
        number, datatype = rules.layer(layer)
        for points in polygons:
            cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))

    library = gdstk.Library()
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path, case.get("finding", [])


def summary(finding):
    return (round(finding.x, 4), round(finding.y, 4), "overlaps" if finding.overlaps else f"{finding.distance:.3f}")


def expected(entry):
    return (*entry["at"], "overlaps" if entry.get("overlaps") else f"{entry['distance']:.3f}")


# CASES

@pytest.mark.parametrize("name, reverse", [
    ("licon9_near", False),
    ("licon9_overlap", False),
    ("licon9_exact", False),
    ("licon9_corner_near", False),
    ("licon9_corner_clear", False),
    ("licon9_step", False),
    ("licon9_diff_contact", False),
    ("licon9_pair", False),
    ("licon9_pair", True),
])
def test_case(rules, tmp_path, name, reverse):
    path, wanted = write_case(name, rules, tmp_path, reverse)
    found = check_gds(path, rules)
    assert sorted(summary(finding) for finding in found) == sorted(expected(entry) for entry in wanted)


def test_main_lines(rules, tmp_path, capsys):
    near, _ = write_case("licon9_near", rules, tmp_path)
    exact, _ = write_case("licon9_exact", rules, tmp_path)
    assert main([exact], rules) == 0
    assert main([near, exact], rules) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "licon.9 PASS: 1 GDS file, 0 findings, 0 errors",
        "licon9_near: poly contact at (0.165, 0.135) is 0.105 um from psdm, under licon.9 0.110",
        "licon.9 FAIL: 2 GDS files, 1 finding, 0 errors",
    ]


# CHECKS THAT CANNOT RUN

def broken(kind, rules, folder):
    path = folder / f"{kind}.gds"
    if kind == "no_psdm":
        path, _ = write_case("licon9_no_psdm", rules, folder)
    elif kind == "garbled":
        path.write_bytes(b"these bytes are not a GDS stream\n" * 8)
    elif kind == "no_cell":
        gdstk.Library().write_gds(str(path))
    return path


@pytest.mark.parametrize("kind, detail", [
    ("missing", "no such GDS file"),
    ("garbled", "not a readable GDS file"),
    ("no_cell", "holds no cell"),
    ("no_psdm", "has no psdm shape (94/20)"),
])
def test_refused(rules, tmp_path, capsys, kind, detail):
    path = broken(kind, rules, tmp_path)
    with pytest.raises(Licon9Error) as caught:
        check_gds(path, rules)
    assert str(caught.value).startswith(f"{path}: ")
    assert detail in str(caught.value)

    assert main([path], rules) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"licon9: {caught.value}", "licon.9 FAIL: 1 GDS file, 0 findings, 1 error"]


def test_no_paths(capsys):
    assert main([]) == 1
    assert "no GDS file given" in capsys.readouterr().out
