import tomllib
from pathlib import Path

import gdstk
import pytest

from ubmorph.kitrules import KitRuleError, check_gds, main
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


def summary(rule, finding):
    if rule == "licon.9":
        return (round(finding.x, 4), round(finding.y, 4),
                "overlaps" if finding.overlaps else f"{finding.distance:.3f}")
    return (round(finding.x, 4), round(finding.y, 4),
            finding.cover if finding.cover != "short" else f"{finding.enclosure:.3f}")


def expected(rule, entry):
    if rule == "licon.9":
        return (*entry["at"], "overlaps" if entry.get("overlaps") else f"{entry['distance']:.3f}")
    return (*entry["at"], entry["cover"] if "cover" in entry else f"{entry['enclosure']:.3f}")


# CASES

@pytest.mark.parametrize("name, rule, reverse", [
    ("licon9_near", "licon.9", False),
    ("licon9_overlap", "licon.9", False),
    ("licon9_exact", "licon.9", False),
    ("licon9_corner_near", "licon.9", False),
    ("licon9_corner_clear", "licon.9", False),
    ("licon9_step", "licon.9", False),
    ("licon9_diff_contact", "licon.9", False),
    ("licon9_pair", "licon.9", False),
    ("licon9_pair", "licon.9", True),
    ("licon15_short", "licon.15", False),
    ("licon15_exact", "licon.15", False),
    ("licon15_sides", "licon.15", False),
    ("licon15_sides", "licon.15", True),
    ("licon15_union", "licon.15", False),
    ("licon15_union", "licon.15", True),
    ("licon15_pair_one", "licon.15", False),
    ("licon15_pair_one", "licon.15", True),
    ("licon15_pair_both", "licon.15", False),
    ("licon15_pair_both", "licon.15", True),
    ("licon15_merged", "licon.15", False),
    ("licon15_uncovered", "licon.15", False),
    ("licon15_uncovered", "licon.15", True),
    ("licon15_partial", "licon.15", False),
    ("licon9_diff_contact", "licon.15", False),
])
def test_case(rules, tmp_path, name, rule, reverse):
    path, wanted = write_case(name, rules, tmp_path, reverse)
    _, found = check_gds(path, rule, rules)
    assert sorted(summary(rule, finding) for finding in found) == sorted(expected(rule, entry) for entry in wanted)

    # each case is drawn clean for the rule it is not about
    other = "licon.15" if rule == "licon.9" else "licon.9"
    assert check_gds(path, other, rules)[1] == []


def test_contact_counts(rules, tmp_path):
    merged, _ = write_case("licon15_merged", rules, tmp_path)
    diffusion, _ = write_case("licon9_diff_contact", rules, tmp_path)
    assert check_gds(merged, "licon.15", rules)[0] == 3
    assert check_gds(diffusion, "licon.15", rules) == (0, [])


def test_main_lines(rules, tmp_path, capsys):
    near, _ = write_case("licon9_near", rules, tmp_path)
    exact, _ = write_case("licon9_exact", rules, tmp_path)
    assert main([exact], rules) == 0
    assert main([near, exact], rules) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "licon.9 PASS: 1 GDS file, 1 poly contact, 0 findings, 0 errors",
        "licon.15 PASS: 1 GDS file, 1 poly contact, 0 findings, 0 errors",
        "licon9_near: poly contact at (0.165, 0.135) is 0.105 um from psdm, under licon.9 0.110",
        "licon.9 FAIL: 2 GDS files, 2 poly contacts, 1 finding, 0 errors",
        "licon.15 PASS: 2 GDS files, 2 poly contacts, 0 findings, 0 errors",
    ]


def test_main_npc_lines(rules, tmp_path, capsys):
    short, _ = write_case("licon15_short", rules, tmp_path)
    exact, _ = write_case("licon15_exact", rules, tmp_path)
    uncovered, _ = write_case("licon15_uncovered", rules, tmp_path)
    partial, _ = write_case("licon15_partial", rules, tmp_path)
    assert main([exact], rules) == 0
    assert main([short, exact, uncovered, partial], rules) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "licon.9 PASS: 1 GDS file, 1 poly contact, 0 findings, 0 errors",
        "licon.15 PASS: 1 GDS file, 1 poly contact, 0 findings, 0 errors",
        "licon15_short: poly contact at (0.165, 0.135) is enclosed by npc by 0.095 um, under licon.15 0.100",
        "licon15_uncovered: poly contact at (0.685, 0.315) has no npc over it, under licon.15 0.100",
        "licon15_partial: poly contact at (0.165, 0.135) reaches outside npc, under licon.15 0.100",
        "licon.9 PASS: 4 GDS files, 5 poly contacts, 0 findings, 0 errors",
        "licon.15 FAIL: 4 GDS files, 5 poly contacts, 3 findings, 0 errors",
    ]


def test_nothing_to_check(rules, tmp_path, capsys):
    diffusion, _ = write_case("licon9_diff_contact", rules, tmp_path)
    assert main([diffusion], rules) == 0
    assert capsys.readouterr().out.splitlines() == [
        "licon.9 PASS: 1 GDS file, 0 poly contacts (nothing to check), 0 findings, 0 errors",
        "licon.15 PASS: 1 GDS file, 0 poly contacts (nothing to check), 0 findings, 0 errors",
    ]


# CHECKS THAT CANNOT RUN

def broken(kind, rules, folder):
    path = folder / f"{kind}.gds"
    if kind == "no_psdm":
        path, _ = write_case("licon9_no_psdm", rules, folder)
    elif kind == "no_npc":
        path, _ = write_case("licon15_no_npc", rules, folder)
    elif kind == "garbled":
        path.write_bytes(b"these bytes are not a GDS stream\n" * 8)
    elif kind == "no_cell":
        gdstk.Library().write_gds(str(path))
    return path


@pytest.mark.parametrize("kind, detail", [
    ("missing", "no such GDS file"),
    ("garbled", "not a readable GDS file"),
    ("no_cell", "holds no cell"),
])
@pytest.mark.parametrize("rule", ["licon.9", "licon.15"])
def test_unreadable(rules, tmp_path, capsys, kind, detail, rule):
    path = broken(kind, rules, tmp_path)
    with pytest.raises(KitRuleError) as caught:
        check_gds(path, rule, rules)
    assert str(caught.value).startswith(f"{path}: ")
    assert detail in str(caught.value)

    assert main([path], rules) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        f"kitrules: {caught.value}",
        "licon.9 FAIL: 1 GDS file, 0 poly contacts, 0 findings, 1 error",
        "licon.15 FAIL: 1 GDS file, 0 poly contacts, 0 findings, 1 error",
    ]


@pytest.mark.parametrize("kind, rule, detail, verdicts", [
    ("no_psdm", "licon.9", "cell licon9_no_psdm has no psdm shape (94/20), so licon.9 cannot be checked",
     ["licon.9 FAIL: 1 GDS file, 0 poly contacts, 0 findings, 1 error",
      "licon.15 PASS: 1 GDS file, 1 poly contact, 0 findings, 0 errors"]),
    ("no_npc", "licon.15", "cell licon15_no_npc has no npc shape (95/20), so licon.15 cannot be checked",
     ["licon.9 PASS: 1 GDS file, 1 poly contact, 0 findings, 0 errors",
      "licon.15 FAIL: 1 GDS file, 0 poly contacts, 0 findings, 1 error"]),
])
def test_layer_missing(rules, tmp_path, capsys, kind, rule, detail, verdicts):
    path = broken(kind, rules, tmp_path)
    with pytest.raises(KitRuleError) as caught:
        check_gds(path, rule, rules)
    assert str(caught.value) == f"{path}: {detail}"

    assert main([path], rules) == 1
    assert capsys.readouterr().out.splitlines() == [f"kitrules: {caught.value}", *verdicts]


def test_no_paths(capsys):
    assert main([]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "kitrules: no GDS file given",
        "licon.9 FAIL: nothing checked",
        "licon.15 FAIL: nothing checked",
    ]
