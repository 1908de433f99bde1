from pathlib import Path

import pytest

from ubmorph.layout.cell import Builder, build_layout
from ubmorph.layout.compact import Shape
from ubmorph.rules import load_rules
from ubmorph.source import load_source

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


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

def test_staggered_contacts_at_contacted_pitch(rules):
    layout, gates, contacts = two_gates(rules, "good_inv2.toml")

    # contacts two heights apart under one npc box, so no npc.1 arc parts them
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

def test_gate_crossing_output_gate_at_least_pitch(rules):
    layout, gates, contacts = two_gates(rules, "good_crossing.toml")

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
