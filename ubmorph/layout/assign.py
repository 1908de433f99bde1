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
# weights in the objective: a grid step of push weighs 100, so the width comes first wherever a cell's
# tie-breakers add up to less (56 in fa_cx_1); then a met1 trunk, which takes a track from the block's router
# and adds vias, costs more than a drop or a contact moved off its gate
PUSH_WEIGHT = 100
MET1_WEIGHT = 3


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
    """One shape that a choice puts in one column: layer, y extent, half width in x, net, literal."""
    column: int
    layer: str
    low: float
    high: float
    half: float
    net: str
    literal: object
    kind: str = ""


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

    def __init__(self, channel, geometry, columns, heights, decompositions, fixed, lone, label="cell"):
        """channel: a route.Channel for branch and drop shapes; columns: centre x of every slot;
        heights: gate slot -> candidate poly contact heights; decompositions: net -> list of wire lists;
        fixed: terminals that need no trunk (strips to the rails); lone: lone gate terminals."""
        self.channel = channel
        self.geo = geometry
        self.columns = columns
        self.heights = heights
        self.decompositions = decompositions
        self.fixed = fixed
        self.lone = lone
        self.label = label
        self.model = cp_model.CpModel()
        self.pieces = {}
        self.trunks = []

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
        self.same_track()
        self.same_column()
        objective.extend(self.neighbours())
        # tie-breakers: fewer met1 trunks and drops
        for wire, option, states in self.wire_vars:
            objective.append(MET1_WEIGHT * wire._met1)
            for terminal, choices in states:
                for (track, layer, dropped, height, li, metal, via), literal in choices:
                    if dropped:
                        objective.append(literal)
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
                self.piece(column, "met1", y - self.channel.metal["half"], y + self.channel.metal["half"],
                           self.geo.pad_x_half, wire.net, m1, "trunk")
        wire._trunk = trunk
        self.trunks.append(wire)
        self.wire_vars.append((wire, option, states))

    def piece(self, column, layer, low, high, half, net, literal, kind):
        self.pieces.setdefault(column, []).append(Piece(column, layer, low, high, half, net, literal, kind))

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

    def same_column(self):
        model = self.model
        for column, pieces in self.pieces.items():
            for i, first in enumerate(pieces):
                for second in pieces[i + 1:]:
                    if first.layer != second.layer:
                        continue
                    if first.kind == "trunk" and second.kind == "trunk":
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
            terms.append(options[-1])
            terms.append(options[1])
        for column in slots:
            for reach in (1, 2):
                other = column + reach
                if other not in self.columns:
                    continue
                distance = self.steps(self.columns[other] - self.columns[column])
                for first in self.pieces.get(column, []):
                    if first.kind == "trunk":
                        continue
                    for second in self.pieces.get(other, []):
                        if second.kind == "trunk" or first.layer != second.layer:
                            continue
                        space = self.spacing(first.layer)
                        gap = max(first.low, second.low) - min(first.high, second.high)
                        if gap >= space - 1e-9:
                            continue
                        along = diagonal_steps(self.steps(space), self.steps(gap)) if gap > 0 else self.steps(space)
                        need = self.steps(first.half + second.half) + along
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
            start = time.monotonic()
            status = solver.Solve(self.model)
            print(f"{self.label}: {solver.StatusName(status)} in {time.monotonic() - start:.1f} s", flush=True)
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
                item = (push + moved, first.layer, f"{first.net} against {second.net}")
            if item[0] <= 0:
                continue
            for gap in range(column, other):
                if self.push.get(gap) and (gap not in found or item[0] > found[gap][0]):
                    found[gap] = item
        return [(gap, self.push[gap], found[gap][1], found[gap][2]) for gap in sorted(found)]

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
