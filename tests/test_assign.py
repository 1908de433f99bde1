import json
import os
from pathlib import Path

import pytest

from ubmorph.layout import assign
from ubmorph.layout.cell import Builder, build_layout
from ubmorph.layout.route import RouteError
from ubmorph.rules import load_rules
from ubmorph.source import load_source

CASES = Path(__file__).parent / "cases"
CACHE = os.environ.get("UBMORPH_CACHE")


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(autouse=True)
def own_cache(tmp_path, monkeypatch):
    monkeypatch.setenv("UBMORPH_CACHE", str(tmp_path / "cache"))


def built(rules, case):
    builder = Builder(load_source(CASES / case, rules), rules)
    builder.build()
    return builder


# CROSSING CYCLE

def test_crossing_cycle_takes_met1_without_a_break(rules):
    builder = built(rules, "good_cycle.toml")
    assert not any(slot.kind == "gap" for slot in builder.placement.slots)
    wires = {wire.net: wire for wire in builder.routing.wires}
    assert set(wires) == {"X", "Y"}
    dropped = [wire for wire in wires.values() if wire.drops]
    assert len(dropped) == 1 and dropped[0].layer == "met1"


def test_strip_ends_in_a_via_over_its_row(rules):
    builder = built(rules, "good_cycle.toml")
    wire = next(wire for wire in builder.routing.wires if wire.drops)
    (slot, side), = wire.drops
    strip = builder.li1[(slot, side, ())]
    vias = [shape for shape in builder.graph.shapes.values()
            if shape.layer == "mcon" and shape.span == (slot, slot) and shape.net == wire.net]
    assert len(vias) == 1
    via = vias[0]

    # the via sits on the strip inside its own diffusion row, and the strip stays out of the channel
    assert strip.y0 - 1e-9 <= via.y0 and via.y1 <= strip.y1 + 1e-9
    edge = builder.pdiff_edge if side == "p" else builder.ndiff_edge
    height = builder.diffusion_height[slot][side]
    low, high = (edge - height, edge) if side == "p" else (edge, edge + height)
    assert low - 1e-9 <= (via.y0 + via.y1) / 2 <= high + 1e-9
    assert strip.y1 - strip.y0 < 0.5


def full_adder(rules, monkeypatch):
    """fa_cx_1, read from the build's own store, which its first build has already solved into."""
    if CACHE is None:
        monkeypatch.delenv("UBMORPH_CACHE")
    else:
        monkeypatch.setenv("UBMORPH_CACHE", CACHE)
    return Builder(load_source(Path(__file__).parent.parent / "cells" / "fa_cx_1.toml", rules), rules)


# VIA PADS

def test_via_on_a_trunk_takes_a_wide_or_a_tall_pad(rules):
    builder = built(rules, "good_cycle.toml")
    terminal = next(terminal for wire in builder.routing.wires for terminal in wire.terminals
                    if terminal.side == "p")
    pads = {}
    for track, layer, dropped, height, li, metal, via in builder.assigner.terminal_states(terminal):
        if layer == "met1" and not dropped:
            y = builder.channel.tracks[track]
            pads.setdefault(round(y, 4), set()).add((metal[0], round(metal[1] - y, 4), round(metal[2] - y, 4),
                                                     round(metal[3], 4)))
    # m1.5 in x (0.29 by 0.23 um) or in y (0.23 by 0.29 um)
    assert pads[1.855] == {("pad", -0.115, 0.115, 0.145), ("tall", -0.145, 0.145, 0.115)}
    # the track over the p row: a tall pad would come within m1.2 of the VPWR rail (2.48 - 0.14 = 2.34 um)
    assert pads[2.225] == {("pad", -0.115, 0.115, 0.145)}


def test_tall_pads_are_drawn_as_chosen(rules, monkeypatch):
    builder = full_adder(rules, monkeypatch)
    builder.build()
    tall = {(wire.name, slot) for wire in builder.routing.wires for slot, side in wire.tall}
    assert tall
    for shape in builder.graph.shapes.values():
        if shape.name.startswith("m1pad_"):
            name = shape.name[len("m1pad_"):].split("#")[0]
            size = (round(shape.x1 - shape.x0, 4), round(shape.y1 - shape.y0, 4))
            assert size == ((0.23, 0.29) if (name, shape.span[0]) in tall else (0.29, 0.23)), shape.name


# CONTACT SHIFTS

def test_contacts_move_only_away_from_a_crossing_strip(rules, monkeypatch):
    builder = full_adder(rules, monkeypatch)
    builder.build()
    shifts = {slot: way for slot, way in builder.assigner.shifts.items() if way}
    assert shifts
    for slot, way in shifts.items():
        pad = builder.li1[(slot, "g", ("n", "p"))]
        left = [shape for shape in builder.graph.shapes.values()
                if shape.layer == "li1" and shape.span == (slot - way, slot - way) and shape.net != pad.net
                and shape.y0 < pad.y1 + 0.17 and pad.y0 < shape.y1 + 0.17]
        assert left, f"gate {slot} moved off centre with no strip beside it to leave"


# PUSHES AGAINST THE COMPACTOR

def test_pushes_add_up_to_the_compacted_width(rules, monkeypatch):
    builder = full_adder(rules, monkeypatch)
    raw, width = builder.build()
    assigner = builder.assigner

    # the columns at their least distances, with both cell ends (diffusion half spacing, end enclosure and
    # half a contact), against the compacted width: the difference is the routing's push
    ends = 2 * (rules.value("difftap.3") / 2 + rules.value("licon.5a") + rules.value("licon.1") / 2)
    nominal = max(assigner.columns.values()) - min(assigner.columns.values()) + ends
    pushed = sum(assigner.push.values()) * rules.grid
    assert pushed > 1.0
    assert abs(raw - nominal - pushed) <= 0.1
    assert sum(steps for gap, steps, layer, about in assigner.pushes) == sum(assigner.push.values())


# NO SOLUTION

def test_too_many_crossing_nets_has_no_assignment(rules):
    with pytest.raises(RouteError, match="no solution"):
        built(rules, "bad_route.toml")


# STORED SOLUTIONS

def stored(tmp_path):
    return sorted((tmp_path / "cache" / "assign").glob("*.json"))


def test_stored_solution_gives_the_same_layout(rules, tmp_path):
    first = build_layout(load_source(CASES / "good_cycle.toml", rules), rules)
    files = stored(tmp_path)
    assert len(files) == 1
    second = build_layout(load_source(CASES / "good_cycle.toml", rules), rules)
    assert [(s.name, s.x0, s.y0, s.x1, s.y1) for s in first.shapes] == \
           [(s.name, s.x0, s.y0, s.x1, s.y1) for s in second.shapes]


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"status": "FEASIBLE"}),
                                  json.dumps({"status": "FEASIBLE", "objective": 0, "values": [1]}),
                                  json.dumps({"status": "INFEASIBLE", "objective": 0, "values": []})])
def test_garbled_stored_solution_is_solved_again(rules, tmp_path, text):
    first = build_layout(load_source(CASES / "good_cycle.toml", rules), rules)
    path, = stored(tmp_path)
    path.write_text(text)
    second = build_layout(load_source(CASES / "good_cycle.toml", rules), rules)
    assert second.width == first.width
    assert json.loads(path.read_text())["values"]


def test_unwritable_cache_still_builds(rules, tmp_path, monkeypatch):
    blocker = tmp_path / "file"
    blocker.write_text("")
    monkeypatch.setenv("UBMORPH_CACHE", str(blocker))
    layout = build_layout(load_source(CASES / "good_cycle.toml", rules), rules)
    assert layout.width > 0
    assert assign.Stored.folder().parent == blocker
