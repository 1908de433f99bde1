import json
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
from ortools.sat.python import cp_model

from ubmorph.layout import assign
from ubmorph.layout.cell import Builder, build_layout
from ubmorph.layout.route import RouteError
from ubmorph.rules import load_rules
from ubmorph.source import load_source

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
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
    return Builder(load_source(ROOT / "cells" / "fa_cx_1.toml", rules), rules)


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
    assert pads[1.87] == {("pad", -0.115, 0.115, 0.145), ("tall", -0.145, 0.145, 0.115)}
    # the track over the p row: a tall pad would come within m1.2 of the VPWR rail (2.48 - 0.14 = 2.34 um)
    assert pads[2.21] == {("pad", -0.115, 0.115, 0.145)}


# which cells take a tall pad depends on their solution, so every cell is checked and one must take one
TALL_CASES = ["npc_corner", "good_cycle", "good_crossing", "fa_cx_1"]


def tall_and_pads(rules, monkeypatch, case):
    builder = full_adder(rules, monkeypatch) if case == "fa_cx_1" else Builder(load_source(CASES / f"{case}.toml", rules), rules)
    builder.build()
    tall = {(wire.name, slot) for wire in builder.routing.wires for slot, side in wire.tall}
    pads = [shape for shape in builder.graph.shapes.values() if shape.name.startswith("m1pad_")]
    return tall, pads


@pytest.mark.parametrize("case", TALL_CASES)
def test_tall_pads_are_drawn_as_chosen(rules, monkeypatch, case):
    tall, pads = tall_and_pads(rules, monkeypatch, case)
    for shape in pads:
        name = shape.name[len("m1pad_"):].split("#")[0]
        size = (round(shape.x1 - shape.x0, 4), round(shape.y1 - shape.y0, 4))
        assert size == ((0.23, 0.29) if (name, shape.span[0]) in tall else (0.29, 0.23)), shape.name


def test_some_cell_takes_a_tall_pad(rules, monkeypatch):
    assert any(tall_and_pads(rules, monkeypatch, case)[0] for case in TALL_CASES)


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
    # the model's ends take licon.5a; a diffusion end on the critical path that takes licon.5c adds the rest
    short = sum(rules.value("licon.5c") - rules.value("licon.5a")
                for tail, head, steps, rule, about in builder.graph.critical if rule == "licon.5c")
    assert pushed > 1.0
    assert abs(raw - nominal - pushed - short) <= rules.grid + 1e-9
    assert sum(steps for gap, steps, layer, about in assigner.pushes) == sum(assigner.push.values())


# VIAS IN THE MODEL

class ModelBuilt(Exception):
    pass


def model_of(rules, path, monkeypatch):
    """The assigner of one case with its model built and left unsolved, and every piece in the order
    add_wire and build registered it, before merge() folds them."""
    registered = []
    piece = assign.Assigner.piece

    def recording(self, column, layer, low, high, half, net, literal, kind, **extra):
        registered.append(assign.Piece(column, layer, low, high, half, net, literal, kind, **extra))
        piece(self, column, layer, low, high, half, net, literal, kind, **extra)

    def build_only(self):
        self.build()
        raise ModelBuilt(self)

    monkeypatch.setattr(assign.Assigner, "piece", recording)
    monkeypatch.setattr(assign.Assigner, "solve", build_only)
    with pytest.raises(ModelBuilt) as stopped:
        Builder(load_source(path, rules), rules).build()
    return stopped.value.args[0], registered


def status_with(model, literals):
    """Solver status of a copy of the model, without its objective, with every literal held true."""
    copy = model.Clone()
    copy.ClearObjective()
    for literal in literals:
        copy.Add(copy.GetBoolVarFromProtoIndex(literal.Index()) == 1)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    return solver.StatusName(solver.Solve(copy))


def via_pairs(assigner):
    """Every two mcon pieces in one column, other than one via of one net, with the gap between them."""
    for column, pieces in sorted(assigner.pieces.items()):
        vias = [piece for piece in pieces if piece.layer == "mcon"]
        for index, first in enumerate(vias):
            for second in vias[index + 1:]:
                if first.net == second.net and abs(first.low - second.low) < 1e-9:
                    continue
                yield column, first, second, max(first.low, second.low) - min(first.high, second.high)


@pytest.mark.parametrize("path", [CASES / "good_cycle.toml", CASES / "good_crossing.toml",
                                  CASES / "good_nand2.toml", ROOT / "cells" / "fa_cx_1.toml"],
                         ids=lambda path: path.stem)
def test_every_met1_state_has_its_via(rules, monkeypatch, path):
    assigner, registered = model_of(rules, path, monkeypatch)
    half = rules.value("ct.1") / 2
    vias = {}
    for piece in registered:
        if piece.layer == "mcon":
            vias.setdefault(piece.literal.Index(), []).append(piece)

    met1 = li1 = 0
    for wire, option, states in assigner.wire_vars:
        for terminal, choices in states:
            for (track, layer, dropped, height, li, metal, via), literal in choices:
                found = vias.get(literal.Index(), [])
                if layer == "li1":
                    assert found == [], f"{literal.Name()}: a via on an li1 state"
                    li1 += 1
                    continue
                met1 += 1
                assert len(found) == 1, f"{literal.Name()}: {len(found)} mcon pieces"
                piece = found[0]
                assert via is not None
                assert (piece.column, piece.net) == (terminal.slot, wire.net), literal.Name()
                assert (piece.low + piece.high) / 2 == pytest.approx(via, abs=1e-9), literal.Name()
                assert piece.half == pytest.approx(half, abs=1e-9)
                assert piece.high - piece.low == pytest.approx(2 * half, abs=1e-9)

    # no via that belongs to no met1 state
    assert met1 > 0 and li1 > 0
    assert sum(len(found) for found in vias.values()) == met1


@pytest.mark.parametrize("case", ["good_crossing", "good_cycle"])
def test_vias_closer_than_ct2_exclude_each_other(rules, monkeypatch, case):
    assigner, _ = model_of(rules, CASES / f"{case}.toml", monkeypatch)
    space = rules.value("ct.2")
    checked = 0
    for column, first, second, gap in via_pairs(assigner):
        if gap >= space - 1e-9:
            continue
        status = status_with(assigner.model, [first.literal, second.literal])
        assert status == "INFEASIBLE", (f"column {column}: vias of {first.net} at {first.low:.3f} um and "
                                        f"{second.net} at {second.low:.3f} um, {gap:.3f} um apart, {status}")
        checked += 1
    assert checked > 0


def test_nearest_vias_at_ct2_or_more_are_allowed(rules, monkeypatch):
    assigner, _ = model_of(rules, CASES / "good_crossing.toml", monkeypatch)
    space = rules.value("ct.2")
    apart = [(gap, first, second) for column, first, second, gap in via_pairs(assigner) if gap >= space - 1e-9]
    gap, first, second = min(apart, key=lambda item: item[0])

    # vias on the block's tracks: 0.34 um apart they come 0.17 um close, under ct.2, so the nearest
    # allowed pair is two tracks apart
    assert gap == pytest.approx(0.51, abs=1e-9)
    assert status_with(assigner.model, [first.literal, second.literal]) in ("OPTIMAL", "FEASIBLE")


@pytest.mark.parametrize("nets", [("A", "B"), ("A", "A")])
@pytest.mark.parametrize("steps, status", [(-1, "INFEASIBLE"), (0, "OPTIMAL"), (1, "OPTIMAL")])
def test_via_spacing_limit(rules, nets, steps, status):
    space = rules.value("ct.2")
    half = rules.value("ct.1") / 2
    geometry = SimpleNamespace(li_space=rules.value("li.3"), m1_space=rules.value("m1.2"), via_space=space)
    assigner = assign.Assigner(None, geometry, {}, {}, {}, [], [])
    model = assigner.model
    first, second = model.NewBoolVar("first"), model.NewBoolVar("second")
    low = 1.0 + 2 * half + space + steps * rules.grid
    assigner.piece(0, "mcon", 1.0, 1.0 + 2 * half, half, nets[0], first, "via")
    assigner.piece(0, "mcon", low, low + 2 * half, half, nets[1], second, "via")
    assigner.same_column()
    assert status_with(model, [first, second]) == status


@pytest.mark.parametrize("nets, status", [(("A", "A"), "OPTIMAL"), (("A", "B"), "INFEASIBLE")])
def test_one_via_of_one_net(rules, nets, status):
    half = rules.value("ct.1") / 2
    geometry = SimpleNamespace(li_space=rules.value("li.3"), m1_space=rules.value("m1.2"),
                               via_space=rules.value("ct.2"))
    assigner = assign.Assigner(None, geometry, {}, {}, {}, [], [])
    model = assigner.model
    first, second = model.NewBoolVar("first"), model.NewBoolVar("second")
    for net, literal in zip(nets, (first, second)):
        assigner.piece(0, "mcon", 1.0, 1.0 + 2 * half, half, net, literal, "via")
    assigner.same_column()
    assert status_with(model, [first, second]) == status


# OPPOSITE NETS

def test_near_tracks_at_the_pitch_and_one_step_past():
    pairs = assign.near_tracks([0.51, 0.85, 1.195], 0.34)
    assert (0, 1) in pairs and (1, 0) in pairs          # 0.34 apart, at the limit
    assert (1, 2) not in pairs and (2, 1) not in pairs  # 0.345 apart, one 5 nm step past it
    assert (2, 2) in pairs                              # one track, on two layers


def coupled_model(overlaps):
    """A bare assigner whose trunk P sits on the track at 0.85 um and whose trunks Q0 and Q1, both opposite
    to P, take the tracks at 0.51 (beside P) and 1.53 um (two tracks away) in some order. Q0 and Q1 overlap P
    by the given lengths."""
    model = cp_model.CpModel()
    self = assign.Assigner.__new__(assign.Assigner)
    self.model = model
    self.channel = SimpleNamespace(tracks=[0.51, 0.85, 1.19, 1.53])
    self.geo = SimpleNamespace(grid=0.005)
    self.near = 0.34
    self.opposite = {frozenset(("P", "Q0")), frozenset(("P", "Q1"))}
    self.columns = {0: 0.0, 1: overlaps[0], 2: overlaps[0] + overlaps[1]}
    self.side_by_side = []

    def trunk(net, span):
        tracks = [model.NewBoolVar(f"{net}_t{index}") for index in range(4)]
        model.AddExactlyOne(tracks)
        return SimpleNamespace(net=net, name=net, span=span, _tracks=tracks)
    p, q0, q1 = trunk("P", (0, 2)), trunk("Q0", (0, 1)), trunk("Q1", (1, 2))
    self.trunks = [p, q0, q1]
    model.Add(p._tracks[1] == 1)
    for trunk_ in (q0, q1):
        model.Add(trunk_._tracks[0] + trunk_._tracks[3] == 1)
    model.Add(q0._tracks[0] + q1._tracks[0] == 1)
    model.Minimize(sum(self.couplings()))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    assert solver.Solve(model) == cp_model.OPTIMAL
    beside = next(trunk_.net for trunk_ in (q0, q1) if solver.Value(trunk_._tracks[0]))
    return beside, solver.ObjectiveValue()


@pytest.mark.parametrize("overlaps, beside, cost", [
    ((1.0, 3.0), "Q0", 200),     # Q0 overlaps P by 1.0 um (200 steps) and Q1 by 3.0 um: Q0 goes beside P
    ((3.0, 1.0), "Q1", 200),     # the same lengths the other way round: Q1 goes beside P
])
def test_the_shorter_overlap_goes_beside_in_both_orders(overlaps, beside, cost):
    assert coupled_model(overlaps) == (beside, cost)


def test_opposite_nets_apart_in_a_built_cell(rules, tmp_path):
    text = (CASES / "good_cycle.toml").read_text() + '\n[routing]\nopposite = [["X", "Y"]]\n'
    path = tmp_path / "cycle_opposite.toml"
    path.write_text(text)
    builder = Builder(load_source(path, rules), rules)
    builder.build()
    assert builder.assigner.near == rules.template("ubm_sh")["met1_grid"]["pitch"]
    wires = [wire for wire in builder.routing.wires if wire.net in ("X", "Y")]
    tracks = builder.channel.tracks
    beside = [(a.net, b.net) for a in wires for b in wires if a.net < b.net
              and abs(tracks[a.track] - tracks[b.track]) <= builder.assigner.near + 1e-9
              and max(a.span[0], b.span[0]) < min(a.span[1], b.span[1])]
    assert [(a, b) for a, b, *_ in builder.assigner.coupled] == beside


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


# SOLVE LOG

def test_solve_logs_its_start_and_end(rules, tmp_path, monkeypatch, capsys):
    build_layout(load_source(CASES / "good_cycle.toml", rules), rules)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2, lines
    start = re.fullmatch(r"ubm_sh__good_cycle: solving the channel assignment, 2 nets, "
                         r"(\d+) variables, (\d+) constraints", lines[0])
    assert start, lines[0]
    assert re.fullmatch(r"ubm_sh__good_cycle: OPTIMAL in \d+\.\d s, \d+\.\d core-s", lines[1]), lines[1]

    # a second build reads the solution its first build stored, and says nothing
    build_layout(load_source(CASES / "good_cycle.toml", rules), rules)
    assert capsys.readouterr().out == ""
    path, = stored(tmp_path)
    assert len(json.loads(path.read_text())["values"]) == int(start[1])

    assigner, _ = model_of(rules, CASES / "good_cycle.toml", monkeypatch)
    proto = assigner.model.Proto()
    assert (len(proto.variables), len(proto.constraints)) == (int(start[1]), int(start[2]))
