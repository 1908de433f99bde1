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
    drops: set = field(default_factory=set)      # (slot, side) of terminals the met1 trunk reaches from a
                                                 # via on their own strip or pad
    tall: set = field(default_factory=set)       # (slot, side) of vias on the trunk whose pad takes m1.5 in y

    def dropped(self, terminal):
        return (terminal.slot, terminal.side) in self.drops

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
    jogs: dict = field(default_factory=dict)     # (net, column) -> li1 of a dogleg through a free column
    vias: list = field(default_factory=list)     # (wire name, terminal, height)
    drops: list = field(default_factory=list)    # (wire name, terminal, low, high) of met1 down to a via


class Channel:
    """Left-edge channel router with a vertical constraint graph and doglegs.

    Branches are vertical li1; a trunk is li1 where no li1 of another net lies within reach along it,
    met1 through mcon vias where one does.
    """

    def __init__(self, tracks, spacing, via_pad, wire_half, limit_low, limit_high, max_jog, pad_half, metal):
        self.metal = metal               # met1 spacing, half widths of trunk, via and via pad, end past a via
        self.tracks = tracks
        self.spacing = spacing           # li1 spacing (li.3)
        self.via_pad = via_pad           # least distance between two met1 via pads on one column
        self.wire_half = wire_half       # half the li1 width
        self.limit_low = limit_low       # li1 of a signal must stay inside these
        self.limit_high = limit_high
        self.max_jog = max_jog
        self.pad_half = pad_half

    # BRANCHES
    def pad_y(self, terminal, y):
        return min(max(y, terminal.low), terminal.high)

    def access_y(self, terminal, y):
        """Height of the via that a dropped terminal takes on its own strip or pad."""
        via = self.metal["via_half"]
        if terminal.side == "n":
            inside = [track for track in self.tracks if track + via <= terminal.high + 1e-9]
            return inside[0] if inside else self.tracks[0]
        if terminal.side == "p":
            inside = [track for track in self.tracks if track - via >= terminal.low - 1e-9]
            return inside[-1] if inside else self.tracks[-1]
        return self.pad_y(terminal, y)

    def drop(self, terminal, y):
        """The met1 that joins a dropped terminal's via to the trunk at height y, as (low, high)."""
        access = self.access_y(terminal, y)
        end = self.metal["pad_half"] if self.wide_drop(terminal) else self.metal["end"]
        return min(access - end, y - self.metal["half"]), max(access + end, y + self.metal["half"])

    @staticmethod
    def wide_drop(terminal):
        """On a strip the via sits one track from the rail, so its drop takes the wider m1.5 enclosure in x
        and the narrow one in y; on a poly contact pad the other way round."""
        return terminal.side in ("n", "p")

    def drop_half(self, terminal):
        """Half width in x of a drop."""
        return self.metal["end"] if self.wide_drop(terminal) else self.metal["pad_half"]

    def branch(self, terminal, y, dropped=False):
        """The li1 a terminal needs to reach track height y, as (low, high)."""
        half = self.wire_half
        if dropped and terminal.side in ("n", "p"):
            access = self.access_y(terminal, y)
            via = self.metal["via_half"]
            return min(terminal.low, access - via), max(terminal.high, access + via)
        if dropped and terminal.side == "g":
            pad = self.pad_y(terminal, y)
            return pad - self.pad_half, pad + self.pad_half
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
    def _column_conflict(self, first, y_first, second, y_second, dropped=(False, False)):
        """Two terminals of different nets in one column must keep their li1 apart."""
        low_a, high_a = self.branch(first, y_first, dropped[0])
        low_b, high_b = self.branch(second, y_second, dropped[1])
        return not (high_a + self.spacing <= low_b + 1e-9 or high_b + self.spacing <= low_a + 1e-9)

    def metal_in(self, wire, y, slot, whole=True):
        """The met1 a wire on height y puts in one column: trunk, via pads and drops, as (low, high).
        Without whole, only the drops: a wire with none may still end on li1."""
        first, last = wire.span
        found = []
        if whole and first <= slot <= last:
            found.append((y - self.metal["half"], y + self.metal["half"]))
        for terminal in wire.terminals:
            if terminal.slot != slot or terminal.side == "j":
                continue
            if wire.dropped(terminal):
                found.append(self.drop(terminal, y))
            elif whole:
                found.append((y - self.metal["pad_half"], y + self.metal["pad_half"]))
        return found

    def _metal_conflict(self, wire, y, other, other_y, strict=frozenset()):
        """Vertical met1 down to a dropped terminal must clear every other met1 in its column. A wire
        with no drops counts whole only once it has been seen on met1 across one (strict)."""
        if not (wire.drops or other.drops):
            return False
        pair = frozenset((wire.name, other.name))
        slots = {slot for item in (wire, other) for slot, side in item.drops}
        space = self.metal["space"]
        for slot in slots:
            for low, high in self.metal_in(wire, y, slot, bool(wire.drops) or pair in strict):
                for other_low, other_high in self.metal_in(other, other_y, slot, bool(other.drops) or pair in strict):
                    if not (high + space <= other_low + 1e-9 or other_high + space <= low + 1e-9):
                        return True
        return False

    def _vertical_order(self, wires, fixed):
        """Edge u -> v when wire u must lie above wire v in some column."""
        graph = nx.DiGraph()
        graph.add_nodes_from(wire.name for wire in wires)
        by_slot = {}
        for wire in wires:
            for terminal in wire.terminals:
                if not wire.dropped(terminal):
                    by_slot.setdefault(terminal.slot, []).append((wire, terminal))
        for entries in by_slot.values():
            for wire_a, term_a in entries:
                for wire_b, term_b in entries:
                    if wire_a.net == wire_b.net:
                        continue
                    if self._above(term_a, term_b):
                        graph.add_edge(wire_a.name, wire_b.name)
                        graph.edges[wire_a.name, wire_b.name].setdefault("pairs", []).append((term_a, term_b))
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
    def pinned_li1(self, terminal):
        """li1 of a dropped terminal whose wire has no track yet: its strip and via, or its pad window."""
        if terminal.side in ("n", "p"):
            return self.branch(terminal, self.tracks[0], True)
        return terminal.low - self.pad_half, terminal.high + self.pad_half

    def _fits(self, wire, track, placed, apart):
        y = self.tracks[track]
        if not all(self.reachable(terminal, y) for terminal in wire.terminals):
            return False

        # dropped terminals of wires still to come hold their li1 already
        for other in self.waiting:
            if other.net == wire.net or other is wire:
                continue
            for other_terminal in other.terminals:
                if not other.dropped(other_terminal):
                    continue
                other_low, other_high = self.pinned_li1(other_terminal)
                for terminal in wire.terminals:
                    if terminal.slot != other_terminal.slot:
                        continue
                    low, high = self.branch(terminal, y, wire.dropped(terminal))
                    if not (high + self.spacing <= other_low + 1e-9 or other_high + self.spacing <= low + 1e-9):
                        return False
        first, last = wire.span
        for other in placed:
            if other.net == wire.net:
                continue
            other_y = self.tracks[other.track]
            other_first, other_last = other.span
            if other.track == track and not (last < other_first or other_last < first):
                return False
            if self._metal_conflict(wire, y, other, other_y, self.strict):
                return False
            for terminal in wire.terminals:
                for other_terminal in other.terminals:
                    if terminal.slot != other_terminal.slot:
                        continue
                    if self._column_conflict(terminal, y, other_terminal, other_y,
                                              (wire.dropped(terminal), other.dropped(other_terminal))):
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
                    wire_low, wire_high = self.branch(terminal, y, wire.dropped(terminal))
                    if not (wire_high + self.spacing <= low or high + self.spacing <= wire_low):
                        return True
        return False

    def _left_edge(self, wires, fixed, apart):
        self.waiting = []
        order = self._vertical_order(wires, fixed)
        if not nx.is_directed_acyclic_graph(order):
            cycle = nx.find_cycle(order)
            self.cycle = [(tail, head, order.edges[tail, head]["pairs"]) for tail, head in cycle]
            return None, [edge[0] for edge in cycle]
        self.cycle = None
        by_name = {wire.name: wire for wire in wires}
        pending = sorted(wires, key=lambda wire: (wire.span[0], wire.span[1], wire.name))
        placed = []

        # tracks from the top: a wire goes down only once every wire that must lie above it is placed.
        # Tracks that a wire reaches without extra li1 (vias on its own strips) are offered first.
        order_of_tracks = list(reversed(range(len(self.tracks))))
        for natural_only, track in [(True, track) for track in order_of_tracks] + \
                [(False, track) for track in order_of_tracks]:
            for wire in list(pending):
                if natural_only and not self.natural(wire, self.tracks[track]):
                    continue
                if any(by_name[above] in pending for above in order.predecessors(wire.name)):
                    continue
                if self._fixed_conflict(wire, track, fixed):
                    continue
                self.waiting = pending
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
        pieces = [Wire(name + "a", wire.net, left, drops=set(wire.drops)),
                  Wire(name + "b", wire.net, right, drops=set(wire.drops))]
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
            pieces = [Wire(name + "l", wire.net, left, drops=set(wire.drops)),
                      Wire(name + "r", wire.net, right, drops=set(wire.drops))]
            return wires[:index] + pieces + wires[index + 1:], column
        return None

    def route(self, wires, fixed, free=(), crossings=True):
        """Routes the channel. With crossings, a vertical constraint cycle is first broken on met1, and
        doglegs through free columns are the fallback."""
        self.dropping = False
        if not crossings:
            return self._route(wires, fixed, free)
        try:
            self.dropping = True
            return self._route(wires, fixed, free)
        except RouteError as error:
            first = error
        self.dropping = False
        try:
            return self._route(wires, fixed, free)
        except RouteError:
            raise first

    def _route(self, wires, fixed, free=()):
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
        self.strict = set()
        doglegs = []
        used = set()
        for attempt in range(6 * len(wires) + 12):
            for wire in wires:
                wire.track = -1
            placed, trouble = self._left_edge(wires, fixed, apart)
            if placed is None:
                candidates = sorted((w for w in wires if w.name in trouble),
                                    key=lambda w: -len({t.slot for t in w.terminals}))

                # a crossing cycle goes to met1 first: the wire on the top of its lightest edge reaches
                # those terminals from vias on their own strips, so that edge is gone
                if self.cycle and self.dropping:
                    by_name = {w.name: w for w in wires}
                    tail, head, pairs = min(self.cycle, key=lambda edge: (len(edge[2]), edge[0]))
                    for upper, lower in pairs:
                        if upper.side == "p" or lower.side != "n":
                            by_name[tail].drops.add((upper.slot, upper.side))
                        else:
                            by_name[head].drops.add((lower.slot, lower.side))
                    continue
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
            crossing = self._metal_clash(wires)
            if crossing is not None:
                self.strict.add(crossing)
                continue
            clash = self._via_clash(wires)
            if clash is None:
                routing = Routing(list(self.tracks), wires, fixed, doglegs)
                routing.jogs = jogs
                routing.vias = self.vias(wires)
                routing.drops = [(wire.name, terminal, *self.drop(terminal, self.tracks[wire.track]))
                                 for wire in wires for terminal in wire.terminals if wire.dropped(terminal)]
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
                low, high = self.branch(terminal, y, wire.dropped(terminal))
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
            wire.layer = "met1" if blocked or wire.drops else "li1"

    def vias(self, wires):
        """An mcon joins each met1 trunk to every branch it meets, or sits on each terminal of a
        dropped wire: (wire name, terminal, height)."""
        vias = []
        for wire in wires:
            if wire.layer == "met1":
                y = self.tracks[wire.track]
                for terminal in sorted(wire.terminals, key=lambda terminal: terminal.slot):
                    vias.append((wire.name, terminal, self.access_y(terminal, y) if wire.dropped(terminal) else y))
        return vias

    def _metal_clash(self, wires):
        """A met1 trunk or via pad on a drop of another net, once layers are known."""
        for wire in wires:
            if not wire.drops:
                continue
            for other in wires:
                if other.net == wire.net or other.layer != "met1":
                    continue
                if self._metal_conflict(wire, self.tracks[wire.track], other, self.tracks[other.track],
                                        {frozenset((wire.name, other.name))}):
                    return frozenset((wire.name, other.name))
        return None

    def _via_clash(self, wires):
        vias = [(terminal.slot, y, next(w for w in wires if w.name == name)) for name, terminal, y in self.vias(wires)]
        if not vias:
            return None
        for slot, y, wire in vias:
            for other_slot, other_y, other in vias:
                if other_slot == slot and other.net != wire.net and abs(y - other_y) < self.via_pad - 1e-9:
                    return frozenset((wire.name, other.name))
        return None
