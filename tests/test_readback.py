import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

import ubmorph
from ubmorph.layout.cell import LIBRARY, build_layout
from ubmorph.rules import load_rules
from ubmorph.source import load_source

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))
CONTACTS = ("licon", "mcon")
LAYERS = ("licon", "mcon", "diff", "tap", "li1")

assert CELLS, f"no cell sources in {ROOT / 'cells'}"


@pytest.fixture(scope="module")
def rules():
    # Fault patches are tested in a copy of the project, so the package in this process must be the copy's.
    assert Path(ubmorph.__file__).resolve().parent.parent == ROOT, f"ubmorph imported from {ubmorph.__file__}"
    return load_rules()


@pytest.fixture(scope="module")
def gds_folder(tmp_path_factory):
    out = tmp_path_factory.mktemp("readback")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "ubmorph", "build", "--out", str(out)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out / "gds"


# GEOMETRY IN GRID STEPS
def steps(value, grid, where):
    count = round(value / grid)
    assert abs(count * grid - value) < 1e-9, f"{where}: {value} um is off the {grid * 1000:g} nm grid"
    return count


def rectangle(corners, grid, where):
    return tuple(steps(value, grid, where) for value in corners)


def read_back(folder, name, rules):
    path = folder / f"{name}.gds"
    assert path.exists(), f"{name}: no GDS at {path}"
    cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    assert cells, f"{path} holds no cell {name}"

    layers = {rules.layer(layer): layer for layer in LAYERS}
    found = {layer: [] for layer in LAYERS}
    for polygon in cells[0].polygons:
        layer = layers.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        where = f"{name}: {layer} at x {x0:.3f} um"
        if layer in CONTACTS:
            assert len(polygon.points) == 4 and abs(polygon.area() - (x1 - x0) * (y1 - y0)) < 1e-9, \
                f"{where} is not a rectangle"
        found[layer].append(rectangle((x0, y0, x1, y1), rules.grid, where))
    return found


def inside(inner, outer):
    return outer[0] <= inner[0] and inner[2] <= outer[2] and outer[1] <= inner[1] and inner[3] <= outer[3]


# PLACED AGAINST READ BACK
@pytest.mark.parametrize("cell", CELLS)
def test_placed_contacts_are_in_gds(cell, rules, gds_folder):
    layout = build_layout(load_source(ROOT / "cells" / f"{cell}.toml", rules), rules, "sh")
    grid = rules.grid

    placed = Counter()
    for shape in layout.shapes:
        if shape.layer in CONTACTS:
            for y0, y1 in shape.pieces or [(shape.y0, shape.y1)]:
                corners = (shape.x0, y0, shape.x1, y1)
                placed[shape.layer, rectangle(corners, grid, f"{layout.name}: {shape.name}")] += 1
    for layer, *corners in layout.fixed:
        if layer in CONTACTS:
            placed[layer, rectangle(corners, grid, f"{layout.name}: fixed {layer}")] += 1

    found = read_back(gds_folder, layout.name, rules)
    drawn = Counter((layer, box) for layer in CONTACTS for box in found[layer])

    errors = []
    for layer, box in sorted(set(placed) | set(drawn)):
        wanted, got = placed[layer, box], drawn[layer, box]
        if wanted == got:
            continue
        phrase = "contact missing from GDS" if wanted > got else "contact in GDS but not placed"
        x0, y0, x1, y1 = (value * grid for value in box)
        errors.append(f"{layout.name}: {layer} column at x {x0:.3f} um, y {y0:.3f}..{y1:.3f} um, "
                      f"{wanted} placed, {got} in GDS: {phrase}")
    assert not errors, "\n".join(errors)


# CONTACTS PER COLUMN
@pytest.mark.parametrize("cell", CELLS)
def test_columns_hold_every_contact_that_fits(cell, rules, gds_folder):
    name = f"{LIBRARY['sh']}__{cell}"
    grid = rules.grid
    found = read_back(gds_folder, name, rules)

    def rule(key):
        return steps(rules.value(key), grid, key)

    size, space = rule("licon.1"), rule("licon.2")
    enclosure = {"diff": rule("licon.5a"), "tap": rule("licon.7")}
    template = rules.template(LIBRARY["sh"])
    rail_half = steps(template["rail_li1"] / 2, grid, "rail_li1")
    rails = [steps(rail["y"], grid, "rail y") for rail in template["rails"]]
    clearance = rail_half + rule("li.3") + rule("li.5")

    errors = []
    for kind in ("diff", "tap"):
        for outer in found[kind]:
            columns = {}
            for box in found["licon"]:
                if inside(box, outer):
                    columns.setdefault((box[0], box[2]), []).append(box)
            if kind == "tap" and not columns:
                x = (outer[0] + outer[2]) // 2
                columns[x, x] = []

            for (x0, x1), contacts in sorted(columns.items()):
                low, high = outer[1] + enclosure[kind], outer[3] - enclosure[kind]

                # A contact whose li1 strip ends short of the rail must keep that strip li.3 off the rail's li1.
                strips = [strip for strip in found["li1"] if any(inside(box, strip) for box in contacts)]
                if not any(strip[1] <= rail + rail_half and strip[3] >= rail - rail_half
                           for strip in strips for rail in rails):
                    middle = (outer[1] + outer[3]) / 2
                    for rail in rails:
                        if rail < middle:
                            low = max(low, rail + clearance)
                        else:
                            high = min(high, rail - clearance)

                fit = max(0, (high - low + space) // (size + space))
                if len(contacts) == fit:
                    continue
                phrase = "fewer contacts than fit" if len(contacts) < fit else "more contacts than fit"
                errors.append(f"{name}: {kind} column at x {x0 * grid:.3f} um, y {low * grid:.3f}..{high * grid:.3f} "
                              f"um for contacts, {len(contacts)} drawn, {fit} fit: {phrase}")
    assert not errors, "\n".join(errors)
