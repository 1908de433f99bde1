from dataclasses import dataclass, field

import networkx as nx


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    slot: int
    side: str                    # n or p (diffusion contact), g (gate pad)
    low: float                   # contact: li1 strip; gate: window for the pad's licon centre
    high: float
    gate_rows: tuple = ()        # rows whose gate this pad drives


@dataclass
class Wire:
    """One trunk: a routing net on a track, with the terminals it joins."""
    name: str
    net: str
    terminals: list
    track: int = -1
    layer: str = ""

    @property
    def span(self):
        slots = [terminal.slot for terminal in self.terminals]
        return min(slots), max(slots)


@dataclass
class Routing:
    tracks: list
    wires: list
    fixed: list                  # terminals of nets that need no trunk
    doglegs: list = field(default_factory=list)
    met1_um: float = 0.0


class Channel:
    """Left-edge channel router with a vertical constraint graph and doglegs.

    Branches are vertical li1; a trunk is li1 where no li1 of another net lies within reach along it,
    met1 through mcon vias where one does.
    """

    def __init__(self, tracks, spacing, via_pad, wire_half, limit_low, limit_high, max_jog, pad_half=None):
        self.tracks = tracks
        self.spacing = spacing           # li1 spacing (li.3)
        self.via_pad = via_pad           # least distance between two met1 via pads on one column
        self.wire_half = wire_half       # half the li1 width
        self.limit_low = limit_low       # li1 of a signal must stay inside these
        self.limit_high = limit_high
        self.max_jog = max_jog
        self.pad_half = wire_half if pad_half is None else pad_half

    # BRANCHES
    def pad_y(self, terminal, y):
        return min(max(y, terminal.low), terminal.high)

    def branch(self, terminal, y):
        """The li1 a terminal needs to reach track height y, as (low, high)."""
        half = self.wire_half
        if terminal.side == "n":
            return terminal.low, max(terminal.high, y + half)
        if terminal.side == "p":
            return min(terminal.low, y - half), terminal.high
        if terminal.side == "j":
            return y - half, y + half
        pad = self.pad_y(terminal, y)
        return min(pad - self.pad_half, y - half), max(pad + self.pad_half, y + half)

    def natural(self, wire, y):
        """True where no terminal of the wire needs li1 beyond its own strip or pad to reach height y."""
        for terminal in wire.terminals:
            if terminal.side in ("n", "p"):
                if not (terminal.low <= y - self.wire_half and y + self.wire_half <= terminal.high):
                    return False
            elif terminal.side == "g" and not (terminal.low <= y <= terminal.high):
                return False
        return True

    def reachable(self, terminal, y):
        if terminal.side == "n":
            return y + self.wire_half <= self.limit_high and y - self.wire_half >= terminal.low
        if terminal.side == "p":
            return y - self.wire_half >= self.limit_low and y + self.wire_half <= terminal.high
        if terminal.side == "j":
            return True
        if terminal.low > terminal.high:
            return False
        return abs(self.pad_y(terminal, y) - y) <= self.max_jog

    # CONSTRAINTS
    def _column_conflict(self, first, y_first, second, y_second):
        """Two terminals of different nets in one column must keep their li1 apart."""
        low_a, high_a = self.branch(first, y_first)
        low_b, high_b = self.branch(second, y_second)
        return not (high_a + self.spacing <= low_b + 1e-9 or high_b + self.spacing <= low_a + 1e-9)

    def _vertical_order(self, wires, fixed):
        """Edge u -> v when wire u must lie above wire v in some column."""
        graph = nx.DiGraph()
        graph.add_nodes_from(wire.name for wire in wires)
        by_slot = {}
        for wire in wires:
            for terminal in wire.terminals:
                by_slot.setdefault(terminal.slot, []).append((wire, terminal))
        for entries in by_slot.values():
            for wire_a, term_a in entries:
                for wire_b, term_b in entries:
                    if wire_a.net == wire_b.net:
                        continue
                    if self._above(term_a, term_b):
                        graph.add_edge(wire_a.name, wire_b.name)
        return graph

    @staticmethod
    def _above(upper, lower):
        if "j" in (upper.side, lower.side):
            return False
        if upper.side == "p" and lower.side in ("n", "g"):
            return True
        if upper.side == "g" and lower.side == "n":
            return True
        if upper.side == "g" and lower.side == "g":
            return "p" in upper.gate_rows and "n" in lower.gate_rows and "n" not in upper.gate_rows
        return False

    # ASSIGNMENT
    def _fits(self, wire, track, placed, apart):
        y = self.tracks[track]
        if not all(self.reachable(terminal, y) for terminal in wire.terminals):
            return False
        first, last = wire.span
        for other in placed:
            if other.net == wire.net:
                continue
            other_y = self.tracks[other.track]
            other_first, other_last = other.span
            if other.track == track and not (last < other_first or other_last < first):
                return False
            for terminal in wire.terminals:
                for other_terminal in other.terminals:
                    if terminal.slot != other_terminal.slot:
                        continue
                    if self._column_conflict(terminal, y, other_terminal, other_y):
                        return False
                    if frozenset((wire.name, other.name)) in apart and abs(y - other_y) < self.via_pad - 1e-9:
                        return False
        return True

    def _fixed_conflict(self, wire, track, fixed):
        y = self.tracks[track]
        for terminal in wire.terminals:
            for other in fixed:
                if other.slot == terminal.slot and other.net != wire.net:
                    low, high = other.low, other.high
                    wire_low, wire_high = self.branch(terminal, y)
                    if not (wire_high + self.spacing <= low or high + self.spacing <= wire_low):
                        return True
        return False

    def _left_edge(self, wires, fixed, apart):
        order = self._vertical_order(wires, fixed)
        if not nx.is_directed_acyclic_graph(order):
            cycle = nx.find_cycle(order)
            return None, [edge[0] for edge in cycle]
        by_name = {wire.name: wire for wire in wires}
        pending = sorted(wires, key=lambda wire: (wire.span[0], wire.span[1], wire.name))
        placed = []

        # tracks from the top: a wire goes down only once every wire that must lie above it is placed
        # on each track, wires that reach it without extra li1 go first
        for track in reversed(range(len(self.tracks))):
            for natural_only in (True, False):
                for wire in list(pending):
                    if natural_only and not self.natural(wire, self.tracks[track]):
                        continue
                    if any(by_name[above] in pending for above in order.predecessors(wire.name)):
                        continue
                    if self._fixed_conflict(wire, track, fixed):
                        continue
                    if self._fits(wire, track, placed, apart):
                        wire.track = track
                        placed.append(wire)
                        pending.remove(wire)
        if pending:
            return None, [wire.name for wire in pending]
        return placed, []

    def _split(self, wires, name):
        """Dogleg: cut a wire at its middle terminal column into two wires that share that terminal."""
        wire = next(wire for wire in wires if wire.name == name)
        slots = sorted({terminal.slot for terminal in wire.terminals})
        if len(slots) < 3:
            return None
        middle = slots[len(slots) // 2]
        left = [t for t in wire.terminals if t.slot <= middle]
        right = [t for t in wire.terminals if t.slot >= middle]
        index = wires.index(wire)
        pieces = [Wire(name + "a", wire.net, left), Wire(name + "b", wire.net, right)]
        return wires[:index] + pieces + wires[index + 1:], middle

    def _jog(self, wires, name, free, used):
        """Dogleg in a free column (a diffusion break, where li1 may cross the diffusion that runs on): cut a wire between two of its terminals."""
        wire = next(wire for wire in wires if wire.name == name)
        slots = sorted({terminal.slot for terminal in wire.terminals})
        first, last = slots[0], slots[-1]
        middle = (first + last) / 2
        choices = sorted((column for column in free if first < column < last and column not in used),
                         key=lambda column: abs(column - middle))
        for column in choices:
            jog = Terminal(wire.net, column, "j", 0.0, 0.0)
            left = [t for t in wire.terminals if t.slot < column] + [jog]
            right = [jog] + [t for t in wire.terminals if t.slot > column]
            index = wires.index(wire)
            pieces = [Wire(name + "l", wire.net, left), Wire(name + "r", wire.net, right)]
            return wires[:index] + pieces + wires[index + 1:], column
        return None

    def route(self, wires, fixed, free=()):
        banned = set()
        original = [Wire(wire.name, wire.net, list(wire.terminals)) for wire in wires]
        for restart in range(4 * len(free) + 4):
            result = self._attempt([Wire(w.name, w.net, list(w.terminals)) for w in original], fixed, free, banned)
            if isinstance(result, Routing):
                return result
            banned.add(result)
        raise RouteError("the channel router found no dogleg columns that keep clear of the gate contacts")

    def _attempt(self, wires, fixed, free, banned):
        apart = set()
        doglegs = []
        used = set()
        for attempt in range(6 * len(wires) + 12):
            for wire in wires:
                wire.track = -1
            placed, trouble = self._left_edge(wires, fixed, apart)
            if placed is None:
                candidates = sorted((w for w in wires if w.name in trouble),
                                    key=lambda w: -len({t.slot for t in w.terminals}))
                for candidate in candidates:
                    result = self._split(wires, candidate.name)
                    if result is None:
                        blocked = used | {column for net, column in banned if net == candidate.net}
                        result = self._jog(wires, candidate.name, free, blocked)
                        if result is not None:
                            used.add(result[1])
                    if result:
                        wires, column = result
                        doglegs.append((candidate.net, column))
                        break
                else:
                    raise RouteError(f"no dogleg breaks the trouble at {', '.join(sorted(trouble))}")
                continue
            jogs = self._jog_extents(wires)
            clash = self._jog_clash(wires, fixed, jogs)
            if clash is not None:
                return clash
            self._choose_layers(wires, fixed)
            clash = self._via_clash(wires)
            if clash is None:
                routing = Routing(list(self.tracks), wires, fixed, doglegs)
                routing.jogs = jogs
                routing.vias = self.vias(wires)
                return routing
            apart.add(clash)
        raise RouteError("the channel router gave up after repeated dogleg and via repairs")

    def _jog_extents(self, wires):
        """The li1 that joins the two halves of each dogleg, per (net, column)."""
        heights = {}
        for wire in wires:
            for terminal in wire.terminals:
                if terminal.side == "j":
                    heights.setdefault((wire.net, terminal.slot), []).append(self.tracks[wire.track])
        return {key: (min(ys) - self.wire_half, max(ys) + self.wire_half) for key, ys in heights.items()}

    def _jog_clash(self, wires, fixed, jogs):
        for (net, column), (low, high) in jogs.items():
            for wire in wires:
                if wire.net == net:
                    continue
                y = self.tracks[wire.track]
                for terminal in wire.terminals:
                    if terminal.slot != column:
                        continue
                    if terminal.side == "j":
                        other_low, other_high = jogs[(wire.net, column)]
                    else:
                        other_low, other_high = self.branch(terminal, y)
                    if not (high + self.spacing <= other_low or other_high + self.spacing <= low):
                        return (net, column)
            for terminal in fixed:
                if terminal.slot == column and terminal.net != net:
                    if not (high + self.spacing <= terminal.low or terminal.high + self.spacing <= low):
                        return (net, column)
        return None

    # LAYERS
    def li1_extents(self, wires, fixed):
        """Every li1 piece a terminal brings into its column: (net, slot, low, high)."""
        pieces = []
        for wire in wires:
            y = self.tracks[wire.track]
            for terminal in wire.terminals:
                low, high = self.branch(terminal, y)
                pieces.append((wire.net, terminal.slot, low, high))
        for terminal in fixed:
            pieces.append((terminal.net, terminal.slot, terminal.low, terminal.high))
        for (net, column), (low, high) in self._jog_extents(wires).items():
            pieces.append((net, column, low, high))
        return pieces

    def _choose_layers(self, wires, fixed):
        pieces = self.li1_extents(wires, fixed)
        for wire in wires:
            y = self.tracks[wire.track]
            first, last = wire.span
            low, high = y - self.wire_half, y + self.wire_half
            blocked = any(net != wire.net and first <= slot <= last
                          and not (high + self.spacing <= piece_low or piece_high + self.spacing <= low)
                          for net, slot, piece_low, piece_high in pieces)
            if not blocked:
                for other in wires:
                    if other is wire or other.net == wire.net or other.layer != "li1":
                        continue
                    other_first, other_last = other.span
                    if abs(self.tracks[other.track] - y) < 2 * self.wire_half + self.spacing \
                            and not (last < other_first or other_last < first):
                        blocked = True
            wire.layer = "met1" if blocked else "li1"

    def vias(self, wires):
        """An mcon joins each met1 trunk to every branch it meets."""
        vias = []
        for wire in wires:
            if wire.layer == "met1":
                for terminal in sorted(wire.terminals, key=lambda terminal: terminal.slot):
                    vias.append((wire.name, terminal))
        return vias

    def _via_clash(self, wires):
        vias = []
        for wire in wires:
            if wire.layer != "met1":
                continue
            for terminal in wire.terminals:
                vias.append((terminal.slot, self.tracks[wire.track], wire))
        for slot, y, wire in vias:
            for other_slot, other_y, other in vias:
                if other_slot == slot and other.net != wire.net and abs(y - other_y) < self.via_pad - 1e-9:
                    return frozenset((wire.name, other.name))
        return None
