import os
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest

import ubmorph
from ubmorph.layout.cell import LIBRARY, build_layout
from ubmorph.rules import load_rules
from ubmorph.source import load_source

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "ubmorph.toml"
TEMPLATES = {library: template for template, library in LIBRARY.items()}
CONTACTS = ("licon", "mcon")
LAYERS = ("licon", "mcon", "diff", "tap", "li1")

# PIN LAYERS
PINS = {"li1_label": ("li1_pin", "li1"), "met1_label": ("met1_pin", "met1")}
BODY = {"VNB": "pwell_label", "VPB": "nwell_label"}


def library_cells(text):
    cells = tomllib.loads(text).get("library", {}).get("cells")
    assert isinstance(cells, list) and cells, "signoff/ubmorph.toml lists no [library] cells"
    assert all(isinstance(name, str) for name in cells), f"[library] cells is not a list of names: {cells}"
    return cells


CELLS = library_cells(SIGNOFF.read_text())


def source_of(name):
    """Template and source file of a library cell such as ubm_dh__tap_1."""
    library, separator, base = name.partition("__")
    assert separator and base, f"{name}: not a LIBRARY__CELL name"
    assert library in TEMPLATES, f"{name}: no template builds library {library}"
    path = ROOT / "cells" / f"{base}.toml"
    assert path.exists(), f"{name}: no cell source at {path}"
    return TEMPLATES[library], path


@pytest.fixture(scope="module")
def rules():
    # Fault patches are tested in a copy of the project, so the package in this process must be the copy's.
    assert Path(ubmorph.__file__).resolve().parent.parent == ROOT, f"ubmorph imported from {ubmorph.__file__}"
    return load_rules()


@pytest.fixture(scope="module")
def gds_folder(tmp_path_factory):
    """One build per template of the listed cells that have a source. A cell without one fails in its own
    tests through source_of, and a failed build fails every cell of its template."""
    out = tmp_path_factory.mktemp("readback")
    groups = {}
    for name in CELLS:
        library, _, base = name.partition("__")
        if library in TEMPLATES and (ROOT / "cells" / f"{base}.toml").exists():
            groups.setdefault(TEMPLATES[library], []).append(base)

    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    failed = {}
    for template, bases in sorted(groups.items()):
        result = subprocess.run([sys.executable, "-m", "ubmorph", "build", *bases, "--templates", template,
                                 "--out", str(out)], cwd=ROOT, env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            failed[template] = result.stderr
    return out / "gds", failed


def built(name, gds_folder):
    template, path = source_of(name)
    folder, failed = gds_folder
    assert template not in failed, f"{name}: build of template {template} failed\n{failed.get(template)}"
    return template, path, read_cell(folder, name)


# GEOMETRY IN GRID STEPS
def steps(value, grid, where):
    count = round(value / grid)
    assert abs(count * grid - value) < 1e-9, f"{where}: {value} um is off the {grid * 1000:g} nm grid"
    return count


def rectangle(corners, grid, where):
    return tuple(steps(value, grid, where) for value in corners)


def is_rectangle(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return len(polygon.points) == 4 and abs(polygon.area() - (x1 - x0) * (y1 - y0)) < 1e-9


def read_cell(folder, name):
    path = folder / f"{name}.gds"
    assert path.exists(), f"{name}: no GDS at {path}"
    cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    assert cells, f"{path} holds no cell {name}"
    return cells[0]


def read_back(cell, rules):
    layers = {rules.layer(layer): layer for layer in LAYERS}
    found = {layer: [] for layer in LAYERS}
    for polygon in cell.polygons:
        layer = layers.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        where = f"{cell.name}: {layer} at x {x0:.3f} um"
        if layer in CONTACTS:
            assert is_rectangle(polygon), f"{where} is not a rectangle"
        found[layer].append(rectangle((x0, y0, x1, y1), rules.grid, where))
    return found


def inside(inner, outer):
    return outer[0] <= inner[0] and inner[2] <= outer[2] and outer[1] <= inner[1] and inner[3] <= outer[3]


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


# PLACED AGAINST READ BACK
def placed_contacts(layout, grid):
    placed = Counter()
    for shape in layout.shapes:
        if shape.layer in CONTACTS:
            for y0, y1 in shape.pieces or [(shape.y0, shape.y1)]:
                corners = (shape.x0, y0, shape.x1, y1)
                placed[shape.layer, rectangle(corners, grid, f"{layout.name}: {shape.name}")] += 1
    for layer, *corners in layout.fixed:
        if layer in CONTACTS:
            placed[layer, rectangle(corners, grid, f"{layout.name}: fixed {layer}")] += 1
    return placed


def contact_errors(name, placed, found, grid):
    drawn = Counter((layer, box) for layer in CONTACTS for box in found[layer])
    errors = []
    for layer, box in sorted(set(placed) | set(drawn)):
        wanted, got = placed[layer, box], drawn[layer, box]
        if wanted == got:
            continue
        phrase = "contact missing from GDS" if wanted > got else "contact in GDS but not placed"
        x0, y0, x1, y1 = (value * grid for value in box)
        errors.append(f"{name}: {layer} column at x {x0:.3f} um, y {y0:.3f}..{y1:.3f} um, "
                      f"{wanted} placed, {got} in GDS: {phrase}")
    return errors


@pytest.mark.parametrize("name", CELLS)
def test_placed_contacts_are_in_gds(name, rules, gds_folder):
    template, path, cell = built(name, gds_folder)
    layout = build_layout(load_source(path, rules), rules, template)
    assert layout.name == name
    errors = contact_errors(name, placed_contacts(layout, rules.grid), read_back(cell, rules), rules.grid)
    assert not errors, "\n".join(errors)


# CONTACTS PER COLUMN
def column_errors(name, found, rules):
    grid = rules.grid

    def rule(key):
        return steps(rules.value(key), grid, key)

    size, space = rule("licon.1"), rule("licon.2")
    enclosure = {"diff": rule("licon.5a"), "tap": rule("licon.7")}
    template = rules.template(name.partition("__")[0])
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
                columns[outer[0], outer[2]] = []

            for (x0, x1), contacts in sorted(columns.items()):
                low, high = outer[1] + enclosure[kind], outer[3] - enclosure[kind]

                # A contact whose li1 strip ends short of the rail must keep that strip li.3 off the rail's li1.
                # An empty tap column is measured against the li1 that crosses it.
                if contacts:
                    strips = [strip for strip in found["li1"] if any(inside(box, strip) for box in contacts)]
                else:
                    strips = [strip for strip in found["li1"] if overlaps(strip, (x0, outer[1], x1, outer[3]))]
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
    return errors


@pytest.mark.parametrize("name", CELLS)
def test_columns_hold_every_contact_that_fits(name, rules, gds_folder):
    template, path, cell = built(name, gds_folder)
    errors = column_errors(name, read_back(cell, rules), rules)
    assert not errors, "\n".join(errors)


# PINS AGAINST LABELS
def pin_errors(cell, ports, rules):
    """Pin shapes, labels and drawn metal of one cell. Every li1 or met1 label needs a pin shape of its
    layer around its point, and a pin shape belongs to the port whose label it holds.

    VNB and VPB are labelled on pwell_label and nwell_label with no pin shape, so only the well under
    each label is checked (VPB in drawn nwell, VNB outside it). Whether that well reaches a tap, and
    any nwell_pin or pwell_pin shape, is not checked here."""
    name = cell.name
    grid = rules.grid
    layers = {rules.layer(layer): layer for layer in ("li1", "met1", "li1_pin", "met1_pin", "nwell")}
    label_layers = {rules.layer(layer): layer for layer in (*PINS, *BODY.values())}
    errors = []

    shapes = {layer: [] for layer in layers.values()}
    for polygon in cell.polygons:
        layer = layers.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = rectangle((x0, y0, x1, y1), grid, f"{name}: {layer} at x {x0:.3f} um")
        if layer.endswith("_pin") and not is_rectangle(polygon):
            errors.append(f"{name}: {layer} at x {x0:.3f} um, y {y0:.3f} um: pin shape is not a rectangle")
        shapes[layer].append((box, polygon))

    labels = []
    for label in cell.labels:
        layer = label_layers.get((label.layer, label.texttype))
        if layer is None:
            continue
        x, y = (steps(value, grid, f"{name}: label {label.text}") for value in label.origin)
        labels.append((layer, label.text, x, y))
        if label.text not in ports:
            errors.append(f"{name}: {label.text} on {layer}: label names no port")

    def holds(box, x, y):
        return box[0] <= x <= box[2] and box[1] <= y <= box[3]

    def where(x, y):
        return f"({x * grid:.3f}, {y * grid:.3f}) um"

    # every port labelled on its own layer
    for port in ports:
        wanted = [BODY[port]] if port in BODY else list(PINS)
        if not any(layer in wanted and text == port for layer, text, x, y in labels):
            errors.append(f"{name}: {port}: no label on {' or '.join(wanted)}")

    # labels held by pin shapes
    for layer, port, x, y in labels:
        if layer not in PINS:
            continue
        if not any(holds(box, x, y) for box, polygon in shapes[PINS[layer][0]]):
            errors.append(f"{name}: {port} label on {layer} at {where(x, y)}: no pin shape holds its label")

    # pin shapes against labels and metal
    for label_layer, (pin, metal) in PINS.items():
        drawn = [polygon for box, polygon in shapes[metal]]
        for box, polygon in shapes[pin]:
            held = sorted({port for layer, port, x, y in labels if layer == label_layer and holds(box, x, y)})
            x0, y0, x1, y1 = (value * grid for value in box)
            at = f"{pin} at x {x0:.3f}..{x1:.3f} um, y {y0:.3f}..{y1:.3f} um"
            if len(held) > 1:
                errors.append(f"{name}: {', '.join(held)}: {at}: pin shape holds another port's label")
            if not held:
                errors.append(f"{name}: {at}: pin shape holds no label")
            if gdstk.boolean(polygon, drawn, "not"):
                errors.append(f"{name}: {', '.join(held) or 'no port'}: {at}: pin shape not on drawn metal")

    # body labels against the drawn n-well
    for layer, port, x, y in labels:
        if layer not in BODY.values():
            continue
        in_nwell = any(polygon.contain((x * grid, y * grid)) for box, polygon in shapes["nwell"])
        if port == "VPB" and not in_nwell:
            errors.append(f"{name}: VPB label at {where(x, y)}: body label outside drawn nwell")
        if port == "VNB" and in_nwell:
            errors.append(f"{name}: VNB label at {where(x, y)}: body label in drawn nwell")
    return errors


@pytest.mark.parametrize("name", CELLS)
def test_pins_hold_their_labels(name, rules, gds_folder):
    template, path, cell = built(name, gds_folder)
    errors = pin_errors(cell, load_source(path, rules).ports, rules)
    assert not errors, "\n".join(errors)


# CHECKS ON MADE-UP INPUTS
def test_cell_list_is_read_from_signoff():
    assert library_cells('[library]\ncells = ["ubm_dh__tap_1"]\n') == ["ubm_dh__tap_1"]
    assert "ubm_dh__tap_1" in CELLS and "ubm_sh__fa_cx_1" in CELLS
    with pytest.raises(AssertionError):
        library_cells('[library]\ncells = []\n')
    with pytest.raises(AssertionError):
        library_cells('[library]\nlayout = "build/gds/{cell}.gds"\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        library_cells('[library\ncells = ["ubm_dh__tap_1"]\n')


@pytest.mark.parametrize("name", ["ubm_dh__none_1", "ubm_xx__tap_1", "tap_1", "ubm_dh__"])
def test_unbuildable_cell_fails(name):
    with pytest.raises(AssertionError):
        source_of(name)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AssertionError, match="no GDS"):
        read_cell(tmp_path, "ubm_dh__tap_1")


def made_up_cell(rules, shapes, labels):
    cell = gdstk.Cell("ubm_sh__made_up")
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = rules.layer(layer)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in labels:
        number, datatype = rules.layer(layer)
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    return cell


PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
GOOD_SHAPES = [("li1", 0.5, 0.5, 0.67, 1.5), ("li1_pin", 0.5, 0.5, 0.67, 1.5),
               ("li1", 1.0, 0.5, 1.17, 1.5), ("li1_pin", 1.0, 0.5, 1.17, 1.5),
               ("met1", 0.0, -0.24, 1.84, 0.24), ("met1_pin", 0.0, -0.24, 1.84, 0.24),
               ("met1", 0.0, 2.48, 1.84, 2.96), ("met1_pin", 0.0, 2.48, 1.84, 2.96),
               ("nwell", -0.19, 1.305, 2.03, 2.91)]
GOOD_LABELS = [("li1_label", "A", 0.585, 1.0), ("li1_label", "Y", 1.085, 1.0),
               ("met1_label", "VGND", 0.23, 0.0), ("met1_label", "VPWR", 0.23, 2.72),
               ("pwell_label", "VNB", 0.23, 0.0), ("nwell_label", "VPB", 0.23, 2.72)]


def replaced(entries, old, new):
    assert old in entries
    return [new if entry == old else entry for entry in entries]


def test_made_up_cell_passes(rules):
    assert pin_errors(made_up_cell(rules, GOOD_SHAPES, GOOD_LABELS), PORTS, rules) == []


@pytest.mark.parametrize("x, phrase", [(0.5, None), (0.67, None), (0.495, "no pin shape holds its label"),
                                       (0.675, "no pin shape holds its label")])
def test_label_at_pin_edge(rules, x, phrase):
    labels = replaced(GOOD_LABELS, ("li1_label", "A", 0.585, 1.0), ("li1_label", "A", x, 1.0))
    errors = pin_errors(made_up_cell(rules, GOOD_SHAPES, labels), PORTS, rules)
    if phrase is None:
        assert errors == []
    else:
        assert any("A label" in error and phrase in error for error in errors), errors


@pytest.mark.parametrize("top, phrase", [(1.5, None), (1.505, "pin shape not on drawn metal")])
def test_pin_past_drawn_metal(rules, top, phrase):
    shapes = replaced(GOOD_SHAPES, ("li1_pin", 0.5, 0.5, 0.67, 1.5), ("li1_pin", 0.5, 0.5, 0.67, top))
    errors = pin_errors(made_up_cell(rules, shapes, GOOD_LABELS), PORTS, rules)
    if phrase is None:
        assert errors == []
    else:
        assert [error for error in errors if phrase in error and ": A:" in error] == errors, errors
        assert errors


@pytest.mark.parametrize("first, second", [("A", "Y"), ("Y", "A")])
def test_pin_holding_two_ports(rules, first, second):
    labels = [label for label in GOOD_LABELS if label[1] not in ("A", "Y")]
    labels += [("li1_label", first, 0.585, 0.8), ("li1_label", second, 0.585, 1.2)]
    errors = pin_errors(made_up_cell(rules, GOOD_SHAPES, labels), PORTS, rules)
    assert any("A, Y" in error and "pin shape holds another port's label" in error for error in errors), errors


def test_label_under_pin_of_other_layer(rules):
    # A's label on li1 over the VGND rail, which has only a met1 pin
    labels = replaced(GOOD_LABELS, ("li1_label", "A", 0.585, 1.0), ("li1_label", "A", 0.585, 0.0))
    errors = pin_errors(made_up_cell(rules, GOOD_SHAPES, labels), PORTS, rules)
    assert any("A label" in error and "no pin shape holds its label" in error for error in errors), errors


def test_second_rail_label_needs_its_pin(rules):
    labels = GOOD_LABELS + [("met1_label", "VGND", 0.23, 5.44)]
    errors = pin_errors(made_up_cell(rules, GOOD_SHAPES, labels), PORTS, rules)
    assert any("VGND label" in error and "no pin shape holds its label" in error for error in errors), errors
    shapes = GOOD_SHAPES + [("met1", 0.0, 5.2, 1.84, 5.68), ("met1_pin", 0.0, 5.2, 1.84, 5.68)]
    assert pin_errors(made_up_cell(rules, shapes, labels), PORTS, rules) == []


def test_pin_copied_onto_rail(rules):
    # Y's pin replaced by a copy of the VGND rail pin, Y's label left in place
    shapes = replaced(GOOD_SHAPES, ("li1_pin", 1.0, 0.5, 1.17, 1.5), ("met1_pin", 0.0, -0.24, 1.84, 0.24))
    errors = pin_errors(made_up_cell(rules, shapes, GOOD_LABELS), PORTS, rules)
    assert any("Y label" in error and "no pin shape holds its label" in error for error in errors), errors


def test_pin_with_no_label(rules):
    shapes = GOOD_SHAPES + [("li1", 1.5, 0.5, 1.67, 1.5), ("li1_pin", 1.5, 0.5, 1.67, 1.5)]
    errors = pin_errors(made_up_cell(rules, shapes, GOOD_LABELS), PORTS, rules)
    assert any("pin shape holds no label" in error for error in errors), errors


def test_pin_not_a_rectangle(rules):
    cell = made_up_cell(rules, GOOD_SHAPES, GOOD_LABELS)
    number, datatype = rules.layer("li1_pin")
    cell.add(gdstk.Polygon([(0.5, 0.5), (0.67, 0.5), (0.67, 1.0), (0.6, 1.0), (0.6, 1.5), (0.5, 1.5)],
                           layer=number, datatype=datatype))
    errors = pin_errors(cell, PORTS, rules)
    assert any("pin shape is not a rectangle" in error for error in errors), errors


def test_port_without_label(rules):
    labels = [label for label in GOOD_LABELS if label[1] != "Y"]
    errors = pin_errors(made_up_cell(rules, GOOD_SHAPES, labels), PORTS, rules)
    assert any(": Y: no label" in error for error in errors), errors


def test_label_of_no_port(rules):
    labels = GOOD_LABELS + [("li1_label", "Z", 1.085, 0.8)]
    errors = pin_errors(made_up_cell(rules, GOOD_SHAPES, labels), PORTS, rules)
    assert any("Z on li1_label: label names no port" in error for error in errors), errors


@pytest.mark.parametrize("port, y, phrase", [("VPB", 1.3, "body label outside drawn nwell"),
                                             ("VPB", 1.305, None),
                                             ("VNB", 1.305, "body label in drawn nwell"),
                                             ("VNB", 1.3, None)])
def test_body_label_against_nwell(rules, port, y, phrase):
    layer = BODY[port]
    old = next(label for label in GOOD_LABELS if label[1] == port)
    labels = replaced(GOOD_LABELS, old, (layer, port, 0.23, y))
    errors = pin_errors(made_up_cell(rules, GOOD_SHAPES, labels), PORTS, rules)
    if phrase is None:
        assert errors == []
    else:
        assert len(errors) == 1 and port in errors[0] and phrase in errors[0], errors


def test_contact_counts_both_ways():
    box = (29, 99, 63, 133)
    placed = Counter({("licon", box): 1})
    assert contact_errors("ubm_sh__made_up", placed, {"licon": [box], "mcon": []}, 0.005) == []
    missing = contact_errors("ubm_sh__made_up", placed, {"licon": [], "mcon": []}, 0.005)
    assert len(missing) == 1 and "contact missing from GDS" in missing[0]
    extra = contact_errors("ubm_sh__made_up", Counter(), {"licon": [box], "mcon": []}, 0.005)
    assert len(extra) == 1 and "contact in GDS but not placed" in extra[0]


# The ubm_dh middle n-tap in grid steps. With licon.7 margins a tap 422 steps tall holds six licons at
# licon.1 and licon.2, and one step less holds five.
@pytest.mark.parametrize("top, count, phrase", [(784, 6, None), (726, 6, None), (725, 6, "more contacts than fit"),
                                                (726, 5, "fewer contacts than fit"),
                                                (726, 0, "fewer contacts than fit")])
def test_tap_column_count(rules, top, count, phrase):
    contacts = [(29, 328 + 68 * k, 63, 362 + 68 * k) for k in range(count)]
    found = {"tap": [(29, 304, 63, top)], "diff": [], "licon": contacts, "li1": [(29, 325, 63, 763)]}
    errors = column_errors("ubm_dh__made_up", found, rules)
    if phrase is None:
        assert errors == []
    else:
        fit = 6 if top == 726 and count < 6 else 5
        assert len(errors) == 1 and phrase in errors[0] and f"{count} drawn, {fit} fit" in errors[0], errors
