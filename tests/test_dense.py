import itertools
import math
from pathlib import Path

import pytest

from ubmorph.layout.cell import Builder, build_layout
from ubmorph.layout.compact import Shape
from ubmorph.rules import load_rules
from ubmorph.source import load_source
from ubmorph.writers.gds import gds_cell

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


# The cases below were drawn to show compaction at the contacted pitch and npc boxes. Pin landings push
# the two-gate cases apart, so each case runs once on the rule table and once on a copy that reserves none.
WITH_LANDINGS = pytest.param("landings", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: with two landings per pin the case's gates no longer sit as drawn, "
                        "because the landings of its pins push the columns apart"))


@pytest.fixture(params=[WITH_LANDINGS, "none"])
def dense_rules(request, rules, tmp_path_factory):
    return rules_for(request.param, rules, tmp_path_factory)


@pytest.fixture(params=["landings", "none"])
def npc_rules(request, rules, tmp_path_factory):
    return rules_for(request.param, rules, tmp_path_factory)


def rules_for(kind, rules, tmp_path_factory):
    if kind == "landings":
        return rules
    text = rules.path.read_text().replace("landings = 2", "landings = 0")
    path = tmp_path_factory.mktemp("rules") / "sky130.toml"
    path.write_text(text)
    bare = load_rules(path=path)
    assert bare.landings() == 0
    return bare


def shapes_of(layout, layer):
    return sorted((shape for shape in layout.shapes if shape.layer == layer), key=lambda shape: shape.x0)


def two_gates(rules, case):
    """The layout of a two-gate case, its gate lines and poly contacts, with the gates at the contacted pitch."""
    layout = build_layout(load_source(CASES / case, rules), rules)
    gates = [shape for shape in shapes_of(layout, "poly") if shape.name.startswith("poly") and "pad" not in shape.name]
    contacts = [shape for shape in shapes_of(layout, "licon") if shape.name.startswith("pc")]
    assert len(gates) == 2
    assert round(gates[1].x0 - gates[0].x0, 4) == 0.42
    return layout, gates, contacts


# STAGGERED POLY CONTACTS

def test_staggered_contacts_at_contacted_pitch(dense_rules):
    layout, gates, contacts = two_gates(dense_rules, "good_inv2.toml")

    # contacts two heights apart under one npc box, so no npc.2 arc parts them
    assert round(abs(contacts[1].y0 - contacts[0].y0), 4) >= 0.48
    boxes = [box for box in layout.fixed if box[0] == "npc"]
    assert len(boxes) == 1
    _, x0, y0, x1, y1 = boxes[0]
    for contact in contacts:
        assert x0 <= contact.x0 - 0.1 + 1e-9 and contact.x1 + 0.1 <= x1 + 1e-9
        assert y0 <= contact.y0 - 0.1 + 1e-9 and contact.y1 + 0.1 <= y1 + 1e-9


# DIAGONAL SPACING

def pair_arcs(rules, layer, gap):
    builder = Builder(load_source(CASES / "good_inv.toml", rules), rules)
    builder.npc_merged = set()
    builder.graph.add(Shape("m1pad_a", layer, "A", 0.38, 0.61, (0, 0)))
    builder.graph.add(Shape("m1pad_b", layer, "B", round(0.61 + gap, 4), round(0.84 + gap, 4), (1, 1)))
    builder.spacing()
    return [(arc.tail, arc.head, arc.steps, arc.rule) for arc in builder.graph.arcs]


@pytest.mark.parametrize("gap, arcs", [
    (0.140, []),                                               # m1.2 met in y alone
    (0.135, [("m1pad_a.r", "m1pad_b.l", 8, "m1.2")]),          # one step closer: 8^2 + 27^2 >= 28^2
    (0.110, [("m1pad_a.r", "m1pad_b.l", 18, "m1.2")]),         # neighbouring tracks 0.34 apart
    (-0.010, [("m1pad_a.r", "m1pad_b.l", 28, "m1.2")]),        # overlapping in y: the whole rule in x
])
def test_via_pads_on_neighbouring_tracks(rules, gap, arcs):
    assert pair_arcs(rules, "met1", gap) == arcs


# CROSSING COLUMNS

def test_gate_crossing_output_gate_at_least_pitch(dense_rules):
    layout, gates, contacts = two_gates(dense_rules, "good_crossing.toml")

    # both contacts leave the gate centre, away from the output strip between them
    centres = [round((shape.x0 + shape.x1) / 2 - (gate.x0 + gate.x1) / 2, 4) for shape, gate in zip(contacts, gates)]
    assert centres == [-0.13, 0.13]


# CHANNEL MINIMA

@pytest.mark.parametrize("case, single", [("good_inv.toml", ["slot 1: channel 0.600 um"]), ("good_inv2.toml", [])])
def test_single_contact_height_where_the_channel_is_short(rules, case, single):
    layout = build_layout(load_source(CASES / case, rules), rules)
    lines = layout.report["single_height"]
    assert len(lines) == len(single)
    for line, expected in zip(lines, single):
        assert expected in line
        assert "under channel.staggered 1.075 um" in line


# NPC BOXES

def rectangle_gap(first, second):
    """Euclidean clearance of two rectangles (x0, y0, x1, y1), zero where they touch or overlap."""
    dx = max(first[0], second[0]) - min(first[2], second[2])
    dy = max(first[1], second[1]) - min(first[3], second[3])
    return math.hypot(max(dx, 0.0), max(dy, 0.0))


def drawn_npc(layout, rules):
    """The npc rectangles of the cell as the GDS writer draws them."""
    layer, datatype = rules.layer("npc")
    boxes = []
    for polygon in gds_cell(layout, rules).polygons:
        if (polygon.layer, polygon.datatype) != (layer, datatype):
            continue
        assert len(polygon.points) == 4
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append(tuple(round(value, 4) for value in (x0, y0, x1, y1)))
    return boxes


@pytest.mark.parametrize("first, second, gap", [
    ((0.0, 0.0, 0.37, 0.37), (0.64, 0.1, 1.01, 0.47), 0.27),       # side by side, overlapping in y
    ((0.64, 0.1, 1.01, 0.47), (0.0, 0.0, 0.37, 0.37), 0.27),       # the same pair in the other order
    ((0.0, 0.0, 0.37, 0.37), (0.635, 0.1, 1.005, 0.47), 0.265),    # one step closer
    ((0.0, 0.0, 0.37, 0.37), (0.52, 0.595, 0.89, 0.965), 0.2704),  # corner to corner, 0.15 and 0.225 apart
    ((0.0, 0.0, 0.37, 0.37), (0.37, 0.5, 0.74, 0.87), 0.13),       # edges in line in x
    ((0.0, 0.0, 0.37, 0.37), (0.2, 0.2, 0.6, 0.6), 0.0),           # overlapping
])
def test_rectangle_gap(first, second, gap):
    assert round(rectangle_gap(first, second), 4) == gap


def test_npc_box_corner_keeps_npc2(npc_rules):
    rules = npc_rules
    layout = build_layout(load_source(CASES / "npc_corner.toml", rules), rules)
    boxes = drawn_npc(layout, rules)
    contacts = [shape for shape in layout.shapes if shape.layer == "licon" and shape.name.startswith("pc")]

    # one box over the C contact and the first B contact, the second B contact alone beside it, level
    # with the box but above the contact at the box's right edge
    assert len(contacts) == 3
    held = sorted(sum(1 for contact in contacts if box[0] <= contact.x0 and contact.x1 <= box[2]) for box in boxes)
    assert held == [1, 2]
    merged, single = sorted(boxes, key=lambda box: box[0])
    assert merged[1] < single[3] and single[1] < merged[3]

    space = rules.value("npc.2")
    for first, second in itertools.combinations(boxes, 2):
        assert rectangle_gap(first, second) >= space - 1e-9, f"npc {first} and {second} closer than npc.2"


def test_npc_box_takes_the_arcs_of_its_contacts(npc_rules):
    rules = npc_rules
    builder = Builder(load_source(CASES / "npc_corner.toml", rules), rules)
    builder.build()
    spaced = {(arc.tail.rsplit(".", 1)[0], arc.head.rsplit(".", 1)[0]): arc.steps
              for arc in builder.graph.arcs if arc.rule == "npc.2"}

    # the box overlaps the lone contact in y, so it keeps the whole rule in x, and its contacts keep none
    merged, single = builder.npc_boxes
    assert len(builder.npc_merged) == 2 and single.name not in builder.npc_merged
    assert spaced == {(merged.name, single.name): builder.step("npc.2")}
