import hashlib
import json
import os
import time
from dataclasses import dataclass
from pathlib import Path

from ortools.sat.python import cp_model

from ubmorph.layout.compact import diagonal_steps
from ubmorph.layout.route import RouteError, Routing, Terminal, Wire

# work limit of one solve, in the solver's deterministic time units, so that a run is repeatable
WORK_LIMIT = 100.0
# weights in the objective: a grid step of push weighs 2000, so the width comes first wherever a cell's
# tie-breakers add up to less (508 in fa_cx_1); then a met1 trunk, which takes a track from the block's
# router and adds vias, costs more than a drop or a contact moved off its gate, and li1 that a pin grows to
# reach a landing costs 1 for every 0.05 um, for its capacitance
PUSH_WEIGHT = 2000
MET1_WEIGHT = 30
MOVE_WEIGHT = 10
GROWTH_STEPS = 10
COUPLE_WEIGHT = 1        # per 5 nm that trunks of two opposite nets run side by side


class Stored:
    """A solution by variable index, kept on disk under the hash of the model and the solver settings,
    so that a cell whose model has not changed is not solved again. The solve is repeatable, so a stored
    solution is the one the solver would give."""

    def __init__(self, status, objective, values):
        self.status = status
        self.objective = objective
        self.values = values

    def Value(self, variable):
        return self.values[variable.Index()]

    @staticmethod
    def folder():
        return Path(os.environ.get("UBMORPH_CACHE") or Path.home() / ".cache" / "ubmorph") / "assign"

    @classmethod
    def load(cls, key, count):
        """The stored solution, or None where there is none or it does not read as one for this model."""
        path = cls.folder() / f"{key}.json"
        try:
            data = json.loads(path.read_text())
            values = data["values"]
            if data["status"] not in ("OPTIMAL", "FEASIBLE") or len(values) != count \
                    or not all(isinstance(value, int) for value in values):
                return None
            return cls(data["status"], float(data["objective"]), values)
        except (OSError, ValueError, KeyError, TypeError):
            return None

    def save(self, key):
        folder = self.folder()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            temporary = folder / f"{key}.{os.getpid()}.tmp"
            temporary.write_text(json.dumps({"status": self.status, "objective": self.objective,
                                             "values": self.values}))
            temporary.replace(folder / f"{key}.json")
        except OSError:
            pass


@dataclass
class Piece:
    """One shape that a choice puts in one column: layer, y extent, half width in x, net, literal. A landing's
    stub reaches further on one side, which left and right give where they differ from half."""
    column: int
    layer: str
    low: float
    high: float
    half: float
    net: str
    literal: object
    kind: str = ""
    left: float = None
    right: float = None
    end: bool = False            # a trunk piece at the first or last column of its trunk

    def __post_init__(self):
        if self.left is None:
            self.left = self.half
        if self.right is None:
            self.right = self.half


@dataclass
class Landing:
    """A stretch of a met1 track kept free over a pin's own li1, where a block router can put an up-via."""
    net: str
    column: int
    track: int
    y: float
    way: int                     # the stub leaves the via east (+1) or west (-1)
    key: tuple = ()              # the terminal whose li1 holds it: (slot, side, gate rows)


@dataclass
class Geometry:
    """What the model needs of the rules, in um."""
    li_space: float
    m1_space: float
    li_half: float               # half width in x of a strip or li1 pad
    pad_x_half: float            # half width in x of a met1 via pad on a trunk
    pad_y_half: float            # half height of a met1 via pad on a trunk
    tall_x_half: float           # the same of a tall pad, which takes m1.5 in y and m1.4 in x
    tall_y_half: float
    poly_pad_half: float         # half width in x of a poly pad
    poly_pad_y_half: float       # half height of a poly pad
    poly_space: float
    via_half: float
    via_space: float
    pad_shift: float             # how far a gate's contact may sit off the gate centre
    poly_half: float             # half the gate length
    rail_low: float              # met1 must stay above this and below rail_high
    rail_high: float
    grid: float
    edge: float = 0.0            # least distance from a cell edge to the centre of its end contact column
    landing_x_half: float = 0.0  # met1 pad of the router's up-via on a pin
    landing_y_half: float = 0.0
    landing_stub: float = 0.0    # the stub's reach from the via centre, its end included
    landing_stub_half: float = 0.0


def near_tracks(tracks, near):
    """Every ordered pair of track indices whose heights lie at most near apart, each track with itself."""
    return [(first, second) for first, y in enumerate(tracks) for second, z in enumerate(tracks)
            if abs(y - z) <= near + 1e-9]


class Assigner:
    """The channel of one cell as a constraint model, solved at once for every net.

    Every routing net takes one of its decompositions (one trunk, trunks per row joined by a third, or a
    trunk from each of its columns to the next), every trunk a track and a layer, every terminal of a met1
    trunk a via on the trunk or a drop to a via on its own strip or pad, and every poly contact a height
    and a place on its gate or beside it. Two shapes of different nets in one column keep their spacing.
    Shapes in neighbouring columns may come closer than their spacing at the contacted pitch, and then
    the compactor pushes the columns apart; the model counts that push per gap between columns and takes
    the assignment with the least sum.
    """

    def __init__(self, channel, geometry, columns, heights, decompositions, fixed, lone, label="cell",
                 pins=(), landings=0, metal_tracks=None, opposite=(), near=0.0):
        """channel: a route.Channel for branch and drop shapes; columns: centre x of every slot;
        heights: gate slot -> candidate poly contact heights; decompositions: net -> list of wire lists;
        fixed: terminals that need no trunk (strips to the rails); lone: lone gate terminals; pins: the
        signal ports, each of which keeps landings free; metal_tracks: indices of the tracks on the block's
        met1 grid, the only ones that take met1 trunks and landings (every track where not given); opposite:
        pairs of nets that switch in opposite directions, whose trunks the objective keeps further apart in y
        than near wherever their spans overlap."""
        self.channel = channel
        self.geo = geometry
        self.columns = columns
        self.heights = heights
        self.decompositions = decompositions
        self.fixed = fixed
        self.lone = lone
        self.label = label
        self.pins = sorted(pins)
        self.landings = landings
        if metal_tracks is None:
            metal_tracks = range(len(channel.tracks)) if channel is not None else ()
        self.metal_tracks = set(metal_tracks)
        self.model = cp_model.CpModel()
        self.pieces = {}
        self.trunks = []
        self.landing_vars = []
        self.growth = []                 # objective terms of li1 grown to landings
        self.opposite = {frozenset(pair) for pair in opposite}
        self.near = near
        self.side_by_side = []           # (first trunk, second trunk, overlap in um, literal)

    def steps(self, value):
        return round(value / self.geo.grid)

    # STATES
    def terminal_states(self, terminal):
        """(track, layer, dropped, height) choices a terminal may take, each with its li1 and met1 extent."""
        channel = self.channel
        geo = self.geo
        tracks = channel.tracks
        states = []
        heights = self.heights.get(terminal.slot, [None]) if terminal.side == "g" else [None]
        for track, y in enumerate(tracks):
            for layer, dropped in (("li1", False), ("met1", False), ("met1", True)):
                if layer == "met1" and track not in self.metal_tracks:
                    continue
                for height in heights:
                    if terminal.side == "g":
                        window = Terminal(terminal.net, terminal.slot, "g", height, height, terminal.gate_rows)
                        if not dropped and abs(height - y) > channel.max_jog:
                            continue
                    else:
                        window = terminal
                        if not dropped and not channel.reachable(terminal, y):
                            continue
                    li = channel.branch(window, y, dropped)
                    metal = None
                    via = None
                    if layer == "met1":
                        via = channel.access_y(window, y) if dropped else y
                    if dropped:
                        metal = ("drop", *channel.drop(window, y), channel.drop_half(terminal))
                    if li[0] < channel.limit_low - 1e-9 and terminal.side != "n":
                        continue
                    if li[1] > channel.limit_high + 1e-9 and terminal.side != "p":
                        continue
                    if layer == "met1" and not dropped:
                        # a via on the trunk takes m1.5 in x (a wide pad) or in y (a tall one)
                        metals = [("pad", y - geo.pad_y_half, y + geo.pad_y_half, geo.pad_x_half),
                                  ("tall", y - geo.tall_y_half, y + geo.tall_y_half, geo.tall_x_half)]
                    else:
                        metals = [metal]
                    for metal in metals:
                        if metal and (metal[1] < geo.rail_low + geo.m1_space - 1e-9
                                      or metal[2] > geo.rail_high - geo.m1_space + 1e-9):
                            continue
                        states.append((track, layer, dropped, height, li, metal, via))
        return states

    # MODEL
    def build(self):
        model = self.model
        self.options = {}
        self.wire_vars = []
        objective = []
        for net, choices in sorted(self.decompositions.items()):
            literals = []
            for index, wires in enumerate(choices):
                option = model.NewBoolVar(f"{net}_opt{index}")
                literals.append(option)
                for wire in wires:
                    self.add_wire(wire, option)
            model.AddExactlyOne(literals)
            self.options[net] = list(zip(literals, choices))

        # poly contact heights, one per gate slot
        self.height_vars = {}
        for slot, heights in sorted(self.heights.items()):
            literals = [model.NewBoolVar(f"h{slot}_{k}") for k in range(len(heights))]
            model.AddExactlyOne(literals)
            self.height_vars[slot] = literals
        for wire, option, states in self.wire_vars:
            for terminal, choices in states:
                if terminal.side != "g":
                    continue
                for (track, layer, dropped, height, li, metal, via), literal in choices:
                    k = self.heights[terminal.slot].index(height)
                    model.AddImplication(literal, self.height_vars[terminal.slot][k])

        # fixed shapes
        for terminal in self.fixed:
            self.piece(terminal.slot, "li1", terminal.low, terminal.high, self.geo.li_half, terminal.net,
                       model.NewConstant(1), "fixed")
        for terminal in self.lone:
            for k, height in enumerate(self.heights[terminal.slot]):
                half = self.channel.pad_half
                self.piece(terminal.slot, "li1", height - half, height + half, self.geo.li_half, terminal.net,
                           self.height_vars[terminal.slot][k], "lone")

        self.merge()
        self.add_landings()
        self.same_track()
        self.same_column()
        objective.extend(self.neighbours())
        # tie-breakers: opposite nets apart, then fewer met1 trunks and drops
        objective.extend(self.couplings())
        for wire, option, states in self.wire_vars:
            objective.append(MET1_WEIGHT * wire._met1)
            for terminal, choices in states:
                for (track, layer, dropped, height, li, metal, via), literal in choices:
                    if dropped:
                        objective.append(MOVE_WEIGHT * literal)
        objective.extend(self.growth)
        model.Minimize(sum(objective))

    def add_wire(self, wire, option):
        model = self.model
        track_vars = [model.NewBoolVar(f"{wire.name}_t{t}") for t in range(len(self.channel.tracks))]
        model.Add(sum(track_vars) == option)
        met1 = model.NewBoolVar(f"{wire.name}_m1")
        model.AddImplication(met1, option)
        wire._tracks = track_vars
        wire._met1 = met1
        states = []
        for terminal in wire.terminals:
            choices = []
            for state in self.terminal_states(terminal):
                literal = model.NewBoolVar(f"{wire.name}_{terminal.side}{terminal.slot}_{len(choices)}")
                choices.append((state, literal))
            if not choices:
                model.Add(option == 0)
                states.append((terminal, choices))
                continue
            model.Add(sum(literal for _, literal in choices) == option)
            for track, variable in enumerate(track_vars):
                model.Add(sum(literal for state, literal in choices if state[0] == track) == variable)
            model.Add(sum(literal for state, literal in choices if state[1] == "met1") == met1)
            for (track, layer, dropped, height, li, metal, via), literal in choices:
                self.piece(terminal.slot, "li1", li[0], li[1], self.geo.li_half, wire.net, literal, "branch")
                if metal:
                    self.piece(terminal.slot, "met1", metal[1], metal[2], metal[3], wire.net, literal, metal[0])
                if via is not None:
                    half = self.geo.via_half
                    self.piece(terminal.slot, "mcon", via - half, via + half, half, wire.net, literal, "via")
            states.append((terminal, choices))

        # the trunk itself, on li1 or met1, over every column it spans
        first, last = wire.span
        trunk = {}
        for track, variable in enumerate(track_vars):
            y = self.channel.tracks[track]
            li = model.NewBoolVar(f"{wire.name}_li{track}")
            m1 = model.NewBoolVar(f"{wire.name}_mt{track}")
            model.AddBoolAnd([variable, met1.Not()]).OnlyEnforceIf(li)
            model.AddBoolOr([variable.Not(), met1]).OnlyEnforceIf(li.Not())
            model.AddBoolAnd([variable, met1]).OnlyEnforceIf(m1)
            model.AddBoolOr([variable.Not(), met1.Not()]).OnlyEnforceIf(m1.Not())
            trunk[track] = (li, m1)
            half = self.channel.wire_half
            for column in range(first, last + 1):
                self.piece(column, "li1", y - half, y + half, self.geo.li_half, wire.net, li, "trunk")
                if track in self.metal_tracks:
                    self.piece(column, "met1", y - self.channel.metal["half"], y + self.channel.metal["half"],
                               self.geo.pad_x_half, wire.net, m1, "trunk", end=column in (first, last))
        wire._trunk = trunk
        self.trunks.append(wire)
        self.wire_vars.append((wire, option, states))

    def piece(self, column, layer, low, high, half, net, literal, kind, **extra):
        self.pieces.setdefault(column, []).append(Piece(column, layer, low, high, half, net, literal, kind, **extra))

    # LANDINGS
    def anchors(self, net):
        """The li1 that a landing of a pin may grow from, per terminal of the net: (slot, key, choices), each
        choice a (literal, low, high) of li1 that the terminal holds whatever its wire does."""
        model = self.model
        found = {}
        terminals = [terminal for wire, option, states in self.wire_vars if wire.net == net
                     for terminal, choices in states]
        terminals += [terminal for terminal in self.fixed + self.lone if terminal.net == net]
        for terminal in terminals:
            key = (terminal.slot, terminal.side, tuple(terminal.gate_rows))
            if key in found:
                continue
            if terminal.side == "g":
                half = self.channel.pad_half
                choices = [(literal, height - half, height + half)
                           for height, literal in zip(self.heights[terminal.slot], self.height_vars[terminal.slot])]
            else:
                choices = [(model.NewConstant(1), terminal.low, terminal.high)]
            found[key] = (terminal.slot, key, choices)
        return sorted(found.values(), key=lambda item: item[1])

    def add_landings(self):
        """Every signal pin keeps at least `landings` stretches of a met1 track free over its own li1: the
        router's via pad and its stub east or west, which other metal must clear by m1.2 like any wire. The
        pin's li1 grows along its column to the track where it does not reach it already. Its pad and stub
        stay inside the cell by half of m1.2, which may push the cell's edges."""
        model = self.model
        geo = self.geo
        if not self.landings:
            return
        for net in self.pins:
            places = []
            anchors = self.anchors(net)
            for column in sorted({slot for slot, key, choices in anchors}):
                for track in sorted(self.metal_tracks):
                    y = self.channel.tracks[track]
                    if y - geo.landing_y_half < geo.rail_low + geo.m1_space - 1e-9 \
                            or y + geo.landing_y_half > geo.rail_high - geo.m1_space + 1e-9:
                        continue
                    place = model.NewBoolVar(f"land_{net}_{column}_{track}")
                    grown = []
                    for slot, key, choices in anchors:
                        if slot != column:
                            continue
                        for literal, low, high in choices:
                            option = model.NewBoolVar(f"grow_{net}_{column}_{track}")
                            model.AddImplication(option, literal)
                            extra = self.steps(max(0.0, low - (y - geo.via_half)) + max(0.0, y + geo.via_half - high))
                            if extra:
                                self.growth.append(-(-extra // GROWTH_STEPS) * option)
                            self.piece(column, "li1", min(low, y - geo.via_half), max(high, y + geo.via_half),
                                       geo.li_half, net, option, "branch")
                            grown.append((option, key))
                    model.Add(sum(option for option, key in grown) == place)
                    self.piece(column, "met1", y - geo.landing_y_half, y + geo.landing_y_half, geo.landing_x_half,
                               net, place, "landing")
                    stubs = []
                    for way in (-1, 1):
                        literal = model.NewBoolVar(f"stub_{net}_{column}_{track}_{way}")
                        stubs.append(literal)
                        reach = (geo.landing_stub, geo.landing_stub_half)
                        self.piece(column, "met1", y - geo.landing_stub_half, y + geo.landing_stub_half,
                                   geo.landing_stub_half, net, literal, "stub",
                                   left=reach[way > 0], right=reach[way < 0])
                        for option, key in grown:
                            both = model.NewBoolVar(f"landing_{net}_{column}_{track}_{way}")
                            model.AddBoolAnd([literal, option]).OnlyEnforceIf(both)
                            model.AddBoolOr([literal.Not(), option.Not()]).OnlyEnforceIf(both.Not())
                            self.landing_vars.append((Landing(net, column, track, y, way, key), both))
                    model.Add(sum(stubs) == place)
                    places.append(place)
            if len(places) < self.landings:
                raise RouteError(f"{self.label}: pin {net} has {len(places)} places for a landing, "
                                 f"under the {self.landings} it must keep")
            model.Add(sum(places) >= self.landings)

    def merge(self):
        """Choices that put the same shape in a column share one literal for it, their disjunction."""
        model = self.model
        for column, pieces in self.pieces.items():
            groups = {}
            for piece in pieces:
                key = (piece.layer, round(piece.low, 4), round(piece.high, 4), piece.half, piece.net,
                       piece.kind == "trunk")
                groups.setdefault(key, []).append(piece)
            merged = []
            for key, group in groups.items():
                if len(group) == 1:
                    merged.append(group[0])
                    continue
                literal = model.NewBoolVar(f"any{column}")
                literals = [piece.literal for piece in group]
                model.AddBoolOr(literals).OnlyEnforceIf(literal)
                for item in literals:
                    model.AddImplication(item, literal)
                first = group[0]
                merged.append(Piece(column, first.layer, first.low, first.high, first.half, first.net, literal,
                                    first.kind))
            self.pieces[column] = merged

    def spacing(self, layer):
        return {"li1": self.geo.li_space, "met1": self.geo.m1_space, "mcon": self.geo.via_space}[layer]

    def same_track(self):
        """Trunks of different nets on one layer whose spans share a column keep their spacing in y:
        one lies above the other by at least a width and a spacing."""
        model = self.model
        tracks = [self.steps(y) for y in self.channel.tracks]
        heights = {}
        for wire in self.trunks:
            height = model.NewIntVar(0, max(tracks), f"{wire.name}_y")
            model.Add(height == sum(tracks[track] * variable for track, variable in enumerate(wire._tracks)))
            present = []
            for layer in (0, 1):
                literal = model.NewBoolVar(f"{wire.name}_on{layer}")
                model.Add(sum(pair[layer] for pair in wire._trunk.values()) == literal)
                present.append(literal)
            heights[wire.name, id(wire)] = (height, present)
        apart = {0: self.steps(2 * self.channel.wire_half + self.geo.li_space),
                 1: self.steps(2 * self.channel.metal["half"] + self.geo.m1_space)}
        for index, first in enumerate(self.trunks):
            for second in self.trunks[index + 1:]:
                if first.net == second.net:
                    continue
                a0, a1 = first.span
                b0, b1 = second.span
                if a1 < b0 or b1 < a0:
                    continue
                y_first, on_first = heights[first.name, id(first)]
                y_second, on_second = heights[second.name, id(second)]
                for layer in (0, 1):
                    above = model.NewBoolVar("above")
                    model.Add(y_first >= y_second + apart[layer]).OnlyEnforceIf([above, on_first[layer], on_second[layer]])
                    model.Add(y_second >= y_first + apart[layer]).OnlyEnforceIf([above.Not(), on_first[layer], on_second[layer]])

    def couplings(self):
        """Objective terms for trunks of two opposite nets on tracks no further apart than near, on either
        layer, weighted by the length over which their spans overlap: their coupling capacitance counts
        twice against both nets when they switch."""
        model = self.model
        close = near_tracks(self.channel.tracks, self.near)
        terms = []
        for index, first in enumerate(self.trunks):
            for second in self.trunks[index + 1:]:
                if frozenset((first.net, second.net)) not in self.opposite:
                    continue
                start = max(first.span[0], second.span[0])
                stop = min(first.span[1], second.span[1])
                if stop <= start:
                    continue
                overlap = self.columns[stop] - self.columns[start]
                literal = model.NewBoolVar(f"near_{first.name}_{second.name}")
                for a, b in close:
                    model.AddBoolOr([first._tracks[a].Not(), second._tracks[b].Not(), literal])
                terms.append(COUPLE_WEIGHT * self.steps(overlap) * literal)
                self.side_by_side.append((first, second, round(overlap, 4), literal))
        return terms

    def same_column(self):
        model = self.model
        for column, pieces in self.pieces.items():
            for i, first in enumerate(pieces):
                for second in pieces[i + 1:]:
                    if first.layer != second.layer:
                        continue
                    if first.kind == "trunk" and second.kind == "trunk":
                        continue
                    if "stub" in (first.kind, second.kind) or self.alternatives(first, second):
                        continue
                    space = self.spacing(first.layer)
                    if first.high + space <= second.low + 1e-9 or second.high + space <= first.low + 1e-9:
                        continue
                    if first.net == second.net:
                        # one net's shapes merge where they meet; a gap under the spacing is a notch. Two
                        # vias of one net are one via only where they coincide.
                        if first.layer == "mcon":
                            if abs(first.low - second.low) < 1e-9:
                                continue
                        elif max(first.low, second.low) <= min(first.high, second.high) + 1e-9:
                            continue
                    model.AddBoolOr([first.literal.Not(), second.literal.Not()])

    def neighbours(self):
        """Per gap between slots, the push that shapes of different nets in the two columns beside it
        (or two columns apart) would give the compactor; the objective is their sum."""
        model = self.model
        slots = sorted(self.columns)
        pushes = {}
        terms = []
        for column in slots[:-1]:
            pushes[column] = model.NewIntVar(0, 1000, f"push{column}")
            terms.append(PUSH_WEIGHT * pushes[column])
        # the cell's edges, keyed by the gap before the first slot and after the last
        edges = {slots[0] - 1: model.NewIntVar(0, 1000, "push_left"), slots[-1]: model.NewIntVar(0, 1000, "push_right")}
        for variable in edges.values():
            terms.append(PUSH_WEIGHT * variable)
        pushes.update(edges)
        self.push_vars = pushes
        self.soft = []
        # a gate's contact, its li1 and any via on it may sit off the gate centre, either way
        shift = self.steps(self.geo.pad_shift)
        self.shift_vars = {}
        for slot in self.height_vars:
            options = {0: model.NewBoolVar(f"centre{slot}"), -1: model.NewBoolVar(f"left{slot}"),
                       1: model.NewBoolVar(f"right{slot}")}
            model.AddExactlyOne(options.values())
            self.shift_vars[slot] = options
            terms.append(MOVE_WEIGHT * options[-1])
            terms.append(MOVE_WEIGHT * options[1])
        # a landing's stub reaches past the next two columns
        widest = max([self.geo.landing_stub, self.geo.pad_x_half, self.geo.poly_pad_half]) \
            + self.geo.pad_x_half + self.geo.m1_space + 2 * self.geo.pad_shift
        for column in slots:
            for reach in range(1, len(slots)):
                other = column + reach
                if other not in self.columns:
                    break
                if reach > 2 and self.columns[other] - self.columns[column] > widest + 1e-9:
                    break
                distance = self.steps(self.columns[other] - self.columns[column])
                for first in self.pieces.get(column, []):
                    for second in self.pieces.get(other, []):
                        if first.layer != second.layer or not self.facing(first, second, reach):
                            continue
                        space = self.spacing(first.layer)
                        gap = max(first.low, second.low) - min(first.high, second.high)
                        if gap >= space - 1e-9:
                            continue
                        along = diagonal_steps(self.steps(space), self.steps(gap)) if gap > 0 else self.steps(space)
                        need = self.steps(first.right + second.left) + along
                        gaps = [pushes[c] for c in range(column, other)]
                        # the column moves right by a shift of its own contact, the other left by one of its own
                        closer = shift * (int(column in self.shift_vars) + int(other in self.shift_vars))
                        if need - distance + closer <= 0:
                            continue
                        moved = 0
                        if column in self.shift_vars:
                            moved += shift * (self.shift_vars[column][-1] - self.shift_vars[column][1])
                        if other in self.shift_vars:
                            moved += shift * (self.shift_vars[other][1] - self.shift_vars[other][-1])
                        model.Add(sum(gaps) >= need - distance - moved).OnlyEnforceIf([first.literal, second.literal])
                        self.soft.append((column, other, need - distance, first, second))

        # landings stay inside the cell by half of m1.2
        margin = self.steps(self.geo.edge)
        half_space = self.steps(self.geo.m1_space / 2)
        first, last = slots[0], slots[-1]
        for column in slots:
            for piece in self.pieces.get(column, []):
                if piece.kind not in ("landing", "stub"):
                    continue
                moved = 0
                if column in self.shift_vars:
                    moved = shift * (self.shift_vars[column][1] - self.shift_vars[column][-1])
                room = margin + self.steps(self.columns[column] - self.columns[first])
                need = self.steps(piece.left) + half_space - room
                if need + (shift if column in self.shift_vars else 0) > 0:
                    model.Add(edges[first - 1] + sum(pushes[c] for c in range(first, column)) + moved >= need) \
                        .OnlyEnforceIf(piece.literal)
                    self.soft.append((first - 1, column, need, piece, piece))
                room = margin + self.steps(self.columns[last] - self.columns[column])
                need = self.steps(piece.right) + half_space - room
                if need + (shift if column in self.shift_vars else 0) > 0:
                    model.Add(edges[last] + sum(pushes[c] for c in range(column, last)) - moved >= need) \
                        .OnlyEnforceIf(piece.literal)
                    self.soft.append((column, last + 1, need, piece, piece))

        # the poly pushes, for the report
        for slot in self.shift_vars:
            for way in (-1, 1):
                if slot + 2 * way in self.height_vars:
                    self.soft.append((min(slot, slot + 2 * way), max(slot, slot + 2 * way), None, slot, way))

        # a contact off centre comes closer to the next gate's poly on that side
        for slot, options in self.shift_vars.items():
            for way in (-1, 1):
                other = slot + 2 * way
                if other not in self.height_vars:
                    continue
                distance = self.steps(abs(self.columns[other] - self.columns[slot]))
                push = self.steps(self.geo.poly_pad_half + self.geo.poly_space + self.geo.poly_half) - (distance - shift)
                if push <= 0:
                    continue
                gaps = [pushes[c] for c in range(min(slot, other), max(slot, other))]
                model.Add(sum(gaps) >= push).OnlyEnforceIf(options[way])
        # poly pads of gates one contact apart, with their heights and shifts
        for slot, literals in self.height_vars.items():
            other = slot + 2
            if other not in self.height_vars:
                continue
            distance = self.steps(self.columns[other] - self.columns[slot])
            space = self.steps(self.geo.poly_space)
            for k, height in enumerate(self.heights[slot]):
                for j, other_height in enumerate(self.heights[other]):
                    gap = self.steps(abs(height - other_height) - 2 * self.geo.poly_pad_y_half)
                    if gap >= space:
                        continue
                    need = self.steps(2 * self.geo.poly_pad_half) + (diagonal_steps(space, gap) if gap > 0 else space)
                    for way, way_literal in self.shift_vars[slot].items():
                        for other_way, other_literal in self.shift_vars[other].items():
                            push = need - (distance + shift * (other_way - way))
                            if push <= 0:
                                continue
                            model.Add(pushes[slot] + pushes[slot + 1] >= push).OnlyEnforceIf(
                                [literals[k], self.height_vars[other][j], way_literal, other_literal])
        return terms

    @staticmethod
    def alternatives(first, second):
        """Two landings of one pin: a router takes one access point per pin, so they never meet."""
        return first.net == second.net and {first.kind, second.kind} <= {"landing", "stub"}

    @staticmethod
    def facing(first, second, reach):
        """Pieces in two columns that the compactor keeps apart. Trunks are kept apart on their track, so
        only a landing meets one, at the trunk's end; past two columns only a landing reaches."""
        landing = {"landing", "stub"} & {first.kind, second.kind}
        if (not landing and reach > 2) or Assigner.alternatives(first, second):
            return False
        for piece, other in ((first, second), (second, first)):
            if piece.kind == "trunk" and not (other.kind in ("landing", "stub") and piece.end):
                return False
        return True

    # SOLVE
    def solve(self):
        self.build()
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = 1
        solver.parameters.max_deterministic_time = WORK_LIMIT
        solver.parameters.linearization_level = 1
        key = hashlib.sha256((str(self.model.Proto()) + str(solver.parameters)).encode()).hexdigest()
        solution = Stored.load(key, len(self.model.Proto().variables))
        if solution is None:
            proto = self.model.Proto()
            print(f"{self.label}: solving the channel assignment, {len(self.decompositions)} nets, "
                  f"{len(proto.variables)} variables, {len(proto.constraints)} constraints", flush=True)
            start, used = time.monotonic(), time.process_time()
            status = solver.Solve(self.model)
            line = (f"{self.label}: {solver.StatusName(status)} in {time.monotonic() - start:.1f} s, "
                    f"{time.process_time() - used:.1f} core-s")
            if status == cp_model.FEASIBLE:
                line += f", objective {solver.ObjectiveValue():g} against a bound of {solver.BestObjectiveBound():g}"
            print(line, flush=True)
            if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                raise RouteError(f"the channel assignment has no solution ({solver.StatusName(status)}) "
                                 f"within {WORK_LIMIT:g} units of solver work")
            solution = Stored(solver.StatusName(status), solver.ObjectiveValue(),
                              [solver.Value(variable) for variable in self.all_variables()])
            solution.save(key)
        self.status = solution.status
        self.cost = solution.objective
        self.push = {column: solution.Value(variable) for column, variable in self.push_vars.items()}
        self.shifts = {slot: next(way for way, variable in options.items() if solution.Value(variable))
                       for slot, options in self.shift_vars.items()}
        self.pushes = self.largest_pushes(solution)
        return self.result(solution)

    def largest_pushes(self, solution):
        """Per gap with a push, the pair of shapes that pushes it most: (first column, steps, layer, nets)."""
        shift = self.steps(self.geo.pad_shift)
        found = {}
        for column, other, push, first, second in self.soft:
            if push is None:
                if self.shifts[first] != second:
                    continue
                item = (shift, "poly", f"contact of gate {first} off centre")
            else:
                if not (solution.Value(first.literal) and solution.Value(second.literal)):
                    continue
                moved = shift * (self.shifts.get(column, 0) - self.shifts.get(other, 0))
                against = "the cell edge" if first is second else self.named(second)
                item = (push + moved, first.layer, f"{self.named(first)} against {against}")
            if item[0] <= 0:
                continue
            for gap in range(column, other):
                if self.push.get(gap) and (gap not in found or item[0] > found[gap][0]):
                    found[gap] = item
        return [(gap, self.push[gap], found[gap][1], found[gap][2]) for gap in sorted(found)]

    @staticmethod
    def named(piece):
        return f"{piece.net} landing" if piece.kind in ("landing", "stub") else piece.net

    def all_variables(self):
        return [self.model.GetIntVarFromProtoIndex(index) for index in range(len(self.model.Proto().variables))]

    def result(self, solver):
        wires = []
        heights = {slot: self.heights[slot][[solver.Value(v) for v in literals].index(1)]
                   for slot, literals in self.height_vars.items()}
        for net, options in sorted(self.options.items()):
            for literal, choice in options:
                if solver.Value(literal):
                    for wire in choice:
                        wire.track = [solver.Value(v) for v in wire._tracks].index(1)
                        wire.layer = "met1" if solver.Value(wire._met1) else "li1"
                        wire.drops = set()
                        wire.tall = set()
                        wires.append(wire)
        self.chosen = [landing for landing, literal in self.landing_vars if solver.Value(literal)]
        tracks = self.channel.tracks
        chosen = {id(wire) for wire in wires}
        self.coupled = [(first.net, second.net, first.layer, second.layer, overlap)
                        for first, second, overlap, literal in self.side_by_side
                        if id(first) in chosen and id(second) in chosen
                        and abs(tracks[first.track] - tracks[second.track]) <= self.near + 1e-9]
        for wire, option, states in self.wire_vars:
            if wire not in wires:
                continue
            for terminal, choices in states:
                for state, literal in choices:
                    if solver.Value(literal) and state[2]:
                        wire.drops.add((terminal.slot, terminal.side))
                    if solver.Value(literal) and state[5] and state[5][0] == "tall":
                        wire.tall.add((terminal.slot, terminal.side))
        return wires, heights
