import math
import os
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from ubmorph.layout.assign import Assigner
from ubmorph.layout.cell import Builder, build_layout, model_geometry
from ubmorph.layout.route import RouteError, Terminal
from ubmorph.rules import load_rules
from ubmorph.source import SUPPLIES, load_source
from ubmorph.writers.lef import lef_text

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
CACHE = os.environ.get("UBMORPH_CACHE")
TRACK = 1.19


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(autouse=True)
def own_cache(tmp_path, monkeypatch):
    monkeypatch.setenv("UBMORPH_CACHE", str(tmp_path / "cache"))


# THE LANDING BOX IN THE MODEL
# Pin P has a strip in slot 1; net Q has met1 via pads on the same track in slots 0 and 2. The columns are
# held where they are, so the model must find the landing in the room it is given or refuse.

def landing_status(rules, west, east, across=None, landings=1):
    builder = Builder(load_source(CASES / "good_inv.toml", rules), rules)
    channel = builder.make_channel([TRACK])
    geometry = model_geometry(rules, builder.template)
    columns = {0: 0.0, 1: west, 2: round(west + east, 4)}
    strip = Terminal("P", 1, "n", TRACK - 0.3, TRACK + 0.3)
    assigner = Assigner(channel, geometry, columns, {}, {}, [strip], [], label="landing", pins=["P"],
                        landings=landings)
    one = assigner.model.NewConstant(1)
    pad = geometry.pad_y_half
    for slot in (0, 2):
        assigner.piece(slot, "met1", TRACK - pad, TRACK + pad, geometry.pad_x_half, "Q", one, "pad")
    if across is not None:
        half = rules.value("m1.1") / 2
        assigner.piece(1, "met1", TRACK + across - half, TRACK + across + half, geometry.pad_x_half, "Q", one, "pad")
    assigner.build()
    for variable in assigner.push_vars.values():
        assigner.model.Add(variable == 0)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    return solver.StatusName(solver.Solve(assigner.model))


# pad 0.29, stub to 0.42 from the via centre and half its width beyond, m1.2 to Q's 0.29 um pad
@pytest.mark.parametrize("west, east, status", [
    (0.430, 0.775, "OPTIMAL"),       # stub east, both sides exactly at the box
    (0.430, 0.770, "INFEASIBLE"),    # stub side one grid step short
    (0.425, 0.775, "INFEASIBLE"),    # pad side one grid step short
    (0.775, 0.430, "OPTIMAL"),       # stub west
    (0.770, 0.430, "INFEASIBLE"),
    (0.775, 0.425, "INFEASIBLE"),
])
def test_landing_box_along_the_track(rules, west, east, status):
    assert landing_status(rules, west, east) == status


# across the track: the 0.23 um pad, m1.2, and half of Q's 0.14 um wire
@pytest.mark.parametrize("across, status", [
    (0.325, "OPTIMAL"), (0.320, "INFEASIBLE"), (-0.325, "OPTIMAL"), (-0.320, "INFEASIBLE"),
])
def test_landing_box_across_the_track(rules, across, status):
    assert landing_status(rules, 1.0, 1.0, across) == status


# two landings of one pin on neighbouring tracks of one column come 0.11 um apart, under m1.2, which only
# landings of different pins must keep: a router takes one access point per pin
def test_landings_of_one_pin_may_share_a_column(rules):
    builder = Builder(load_source(CASES / "good_inv.toml", rules), rules)
    pitch = builder.template["met1_grid"]["pitch"]
    channel = builder.make_channel([TRACK, round(TRACK + pitch, 4)])
    geometry = model_geometry(rules, builder.template)
    strip = Terminal("P", 1, "n", TRACK - 0.3, TRACK + pitch + 0.3)
    assigner = Assigner(channel, geometry, {0: 0.0, 1: 1.0, 2: 2.0}, {}, {}, [strip], [], label="landing",
                        pins=["P"], landings=2)
    assigner.build()
    for variable in assigner.push_vars.values():
        assigner.model.Add(variable == 0)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    assert solver.StatusName(solver.Solve(assigner.model)) == "OPTIMAL"


def test_pin_with_too_few_places_is_refused(rules):
    assert landing_status(rules, 1.0, 1.0, landings=1) == "OPTIMAL"
    with pytest.raises(RouteError, match="pin P has 1 places for a landing, under the 2"):
        landing_status(rules, 1.0, 1.0, landings=2)


# LANDINGS IN BUILT CELLS

def built(rules, path):
    builder = Builder(load_source(path, rules), rules)
    builder.build()
    return builder


def test_landing_between_gate_columns_holds_them_apart(rules):
    builder = built(rules, CASES / "good_crossing.toml")
    kinds = [slot.kind for slot in builder.placement.slots]
    between = [shape for shape in builder.keepouts
               if 0 < shape.span[0] < len(kinds) - 1 and kinds[shape.span[0] - 1] == kinds[shape.span[0] + 1] == "gate"]
    assert between, "no landing between two gate columns in good_crossing"
    slot = between[0].span[0]
    left, right = builder.polys[slot - 1]["n"], builder.polys[slot + 1]["n"]
    apart = right.x0 - left.x1
    free = builder.graph.positions_without([shape.name for shape in between])
    assert free[right.left] - free[left.right] < apart - 1e-9


def full_adder(rules, monkeypatch):
    if CACHE is None:
        monkeypatch.delenv("UBMORPH_CACHE")
    else:
        monkeypatch.setenv("UBMORPH_CACHE", CACHE)
    return ROOT / "cells" / "fa_cx_1.toml"


@pytest.fixture(params=["good_nand2", "good_inv", "fa_cx_1"])
def cell_path(request, rules, monkeypatch):
    if request.param == "fa_cx_1":
        return full_adder(rules, monkeypatch)
    return CASES / f"{request.param}.toml"


def distance(first, second):
    dx = max(first[0], second[0]) - min(first[2], second[2])
    dy = max(first[1], second[1]) - min(first[3], second[3])
    if dx <= 0 or dy <= 0:
        return max(dx, dy)
    return math.hypot(dx, dy)


def test_landings_are_kept_clear_in_the_compacted_cell(rules, cell_path):
    builder = built(rules, cell_path)
    space = rules.value("m1.2")
    via = rules.value("ct.1") / 2
    width = builder.graph.width_um
    metal = [shape for shape in builder.graph.shapes.values()
             if shape.layer == "met1" and shape not in builder.keepouts]
    li1 = [shape for shape in builder.graph.shapes.values() if shape.layer == "li1"]
    places = {}
    for landing, pad, stub in zip(builder.assigner.chosen, builder.keepouts[::2], builder.keepouts[1::2]):
        x = round((pad.x0 + pad.x1) / 2, 4)
        places.setdefault(landing.net, set()).add((x, landing.y))
        for keepout in (pad, stub):
            box = (keepout.x0, keepout.y0, keepout.x1, keepout.y1)
            assert keepout.x0 >= space / 2 - 1e-9 and keepout.x1 <= width - space / 2 + 1e-9, keepout.name
            for shape in metal:
                if shape.net != landing.net:
                    assert distance(box, (shape.x0, shape.y0, shape.x1, shape.y1)) >= space - 1e-9, \
                        f"{keepout.name} against {shape.name}"
        # the router's via sits on the pin's own li1
        assert any(shape.net == landing.net and shape.x0 <= x - via + 1e-9 and x + via <= shape.x1 + 1e-9
                   and shape.y0 <= landing.y - via + 1e-9 and landing.y + via <= shape.y1 + 1e-9
                   for shape in li1), f"landing of {landing.net} at {x}, {landing.y} is off its li1"
    cell = builder.cell
    for port in cell.inputs + cell.outputs:
        assert len(places.get(port, ())) >= rules.landings(), port

    # landings of different pins keep m1.2 apart, stubs included
    for first in builder.keepouts:
        for second in builder.keepouts:
            if first.net < second.net:
                assert distance((first.x0, first.y0, first.x1, first.y1),
                                (second.x0, second.y0, second.x1, second.y1)) >= space - 1e-9


def test_keepouts_are_never_drawn(rules):
    layout = build_layout(load_source(CASES / "good_nand2.toml", rules), rules)
    assert layout.report["landings"]
    assert not [shape for shape in layout.shapes if shape.name.startswith("landing")]


# LEF PINS

def lef_boxes(text):
    """PIN and OBS rectangles of a LEF macro: {name or 'OBS': {(layer, x0, y0, x1, y1)}}."""
    found = {}
    owner = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and owner:
            found.setdefault(owner, set()).add((layer, *(round(float(value), 3) for value in words[1:5])))
        elif words[0] == "END" and len(words) == 1 and owner == "OBS":
            owner = None
    return found


def test_lef_pin_holds_its_whole_net(rules):
    cell = load_source(CASES / "good_nand2.toml", rules)
    layout = build_layout(cell, rules)
    boxes = lef_boxes(lef_text(layout, cell, "unithd"))
    for port in cell.inputs + cell.outputs:
        assert port not in SUPPLIES
        drawn = {(shape.layer, *(round(value, 3) for value in (shape.x0, shape.y0, shape.x1, shape.y1)))
                 for shape in layout.shapes if shape.net == port and shape.layer in ("li1", "met1")}
        assert drawn and drawn <= boxes[port], port
        assert not drawn & boxes.get("OBS", set()), port
