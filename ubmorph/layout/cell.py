import math
from dataclasses import dataclass, field

from ubmorph.layout.compact import LEFT, RIGHT, CompactionError, Graph, Shape, diagonal_steps, round_up
from ubmorph.layout.place import place
from ubmorph.layout.assign import Assigner, Geometry
from ubmorph.layout.route import Channel, Routing, Terminal, Wire
from ubmorph.source import SUPPLIES

LIBRARY = {"sh": "ubm_sh", "dh": "ubm_dh"}

# same-layer spacing of each compacted layer; half of it keeps every shape from the cell edge
SPACING = {"diff": "difftap.3", "poly": "poly.2", "licon": "licon.2", "li1": "li.3", "mcon": "ct.2",
           "met1": "m1.2", "npc": "npc.2"}


@dataclass
class Layout:
    name: str
    template: dict
    width: float
    height: float
    shapes: list                      # compacted Shapes
    fixed: list                       # (layer, x0, y0, x1, y1) drawn after compaction
    pins: dict                        # port -> list of (layer, x0, y0, x1, y1), drawn on the pin layers
    labels: list                      # (layer, text, x, y)
    report: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)     # signal port -> every li1 and met1 box of its net, for the LEF


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Builder:
    """Turns one cell source into compacted geometry for one template."""

    def __init__(self, cell, rules, template="sh"):
        self.cell = cell
        self.rules = rules
        self.key = template
        self.library = LIBRARY[template]
        self.template = rules.template(self.library)
        self.name = f"{self.library}__{cell.name}"
        self.rule = rules.value
        self.step = rules.steps
        self.graph = Graph(rules.grid)
        self.count = 0
        self.keepouts = []
        half = self.template["halves"][0]
        self.ndiff_edge = half["ndiff_edge"]
        self.pdiff_edge = half["pdiff_edge"]
        rail_half = self.template["rail_li1"] / 2
        self.li_low = rail_half + self.rule("li.3")
        self.li_high = self.template["height"] - rail_half - self.rule("li.3")

    def shape(self, stem, layer, net, y0, y1, span, pieces=None):
        self.count += 1
        shape = Shape(f"{stem}#{self.count}", layer, net, snap(y0), snap(y1), span, pieces or [])
        return self.graph.add(shape)

    # CONTACT STACKS
    def stack(self, row, net, width):
        """licon rows of a diffusion contact, packed towards the row's rail."""
        size = self.rule("licon.1")
        space = self.rule("licon.2")
        enclosure = self.rule("licon.5a")
        lift = self.rule("li.5")
        signal = net not in SUPPLIES
        if row == "n":
            low = self.ndiff_edge + enclosure
            if signal:
                low = max(low, self.li_low + lift)
            high = self.ndiff_edge + width - enclosure
        else:
            high = self.pdiff_edge - enclosure
            if signal:
                high = min(high, self.li_high - lift)
            low = self.pdiff_edge - width + enclosure
        count = math.floor(round((high - low + space) / (size + space), 6))
        if count < 1:
            raise CompactionError(f"a {width} um {row} device has no room for a contact")
        if row == "n":
            return [(snap(low + k * (size + space)), snap(low + k * (size + space) + size)) for k in range(count)]
        return [(snap(high - k * (size + space) - size), snap(high - k * (size + space))) for k in reversed(range(count))]

    def strip(self, row, net, pieces):
        lift = self.rule("li.5")
        low, high = pieces[0][0] - lift, pieces[-1][1] + lift
        if net in SUPPLIES:
            if row == "n":
                low = 0.0
            else:
                high = self.template["height"]
        return snap(low), snap(high)

    def pad_window(self, slot_index, rows):
        """Where a poly contact centre may sit in the channel of a gate column."""
        half = self.rule("licon.1") / 2
        low = -1.0
        high = 99.0
        for number in (slot_index - 1, slot_index, slot_index + 1):
            for row, height in self.diffusion_height.get(number, {}).items():
                if row == "n":
                    low = max(low, self.ndiff_edge + height + self.rule("licon.14") + half)
                else:
                    high = min(high, self.pdiff_edge - height - self.rule("nsd.5a") - self.rule("licon.9") - half)
        return snap(low), snap(high)

    # BUILD
    def build(self):
        cell = self.cell
        placement = place(cell, self.key)
        self.placement = placement
        slots = placement.slots

        # diffusion height per slot and row
        self.diffusion_height = {}
        for number, slot in enumerate(slots):
            if slot.kind == "gate":
                for row, transistor in slot.rows.items():
                    self.diffusion_height.setdefault(number, {})[row] = transistor.w
        for number, slot in enumerate(slots):
            if slot.kind != "gate":
                for row in ("n", "p"):
                    around = [self.diffusion_height.get(n, {}).get(row) for n in (number - 1, number + 1)]
                    around = [value for value in around if value]
                    if around and (slot.kind == "contact" or row in slot.through):
                        self.diffusion_height.setdefault(number, {})[row] = max(around)

        # terminals
        terminals = []
        contacts = {}
        for number, slot in enumerate(slots):
            if slot.kind == "contact":
                for row, net in slot.rows.items():
                    if number > 0 and slots[number - 1].kind == "gap" and row in slots[number - 1].through:
                        continue
                    height = self.diffusion_height[number][row]
                    pieces = self.stack(row, net, height)
                    low, high = self.strip(row, net, pieces)
                    contacts[(number, row)] = (net, pieces, low, high)
                    terminals.append(Terminal(net, number, row, low, high))
            elif slot.kind == "gate":
                nets = {row: transistor.gate for row, transistor in slot.rows.items()}
                low, high = self.pad_window(number, nets)
                if nets["n"] == nets["p"]:
                    terminals.append(Terminal(nets["n"], number, "g", low, high, ("n", "p")))
                else:
                    for row in ("n", "p"):
                        terminals.append(Terminal(nets[row], number, "g", low, high, (row,)))

        # nets needing a trunk
        by_net = {}
        for terminal in terminals:
            by_net.setdefault(terminal.net, []).append(terminal)
        fixed = []
        for net, group in sorted(by_net.items()):
            if net in SUPPLIES:
                fixed.extend(group)
            elif len(group) == 1:
                terminal = group[0]
                if terminal.side == "g":
                    y = snap((terminal.low + terminal.high) / 2)
                    half = self.rule("li.1") / 2
                    terminal = Terminal(net, terminal.slot, "g", y - half, y + half, terminal.gate_rows)
                fixed.append(terminal)

        routing = self.assign(self.make_channel(), slots, by_net, fixed)
        self.routing = routing
        self.contacts = contacts
        self.draw(slots, routing)
        return self.finish()

    def make_channel(self, tracks=None):
        """The template's channel, on its own tracks unless others are given."""
        rule = self.rule
        return Channel(self.template["tracks"] if tracks is None else tracks, rule("li.3"),
                       2 * (rule("ct.1") / 2 + rule("m1.4")) + rule("m1.2"),
                       rule("li.1") / 2, self.li_low, self.li_high, 0.35,
                       rule("licon.1") / 2 + rule("li.5"), metal_geometry(self.rules))

    def gate_heights(self, slot_index):
        """Candidate heights of a gate's poly contact: the lowest and highest in its window, and where the
        channel takes two contacts one above the other, one contact pitch above the lowest and the middle."""
        low, high = self.pad_window(slot_index, None)
        column = self.diffusion_height[slot_index]
        channel = round((self.pdiff_edge - column["p"]) - (self.ndiff_edge + column["n"]), 4)
        pitch = self.pad_pitch()
        if channel >= self.rule("channel.staggered") - 1e-9 and low + pitch <= high + 1e-9:
            return sorted({low, snap(low + pitch), high, snap((low + high) / 2)}), None
        note = (f"one contact height in slot {slot_index}: channel {channel:.3f} um, "
                f"under channel.staggered {self.rule('channel.staggered'):.3f} um")
        return sorted({low, high}), note

    def assign(self, channel, slots, by_net, fixed):
        """Tracks, layers, drops and poly contact heights for every net at once (assign.Assigner)."""
        rule = self.rule
        gate_half = min(device["min_l"] for device in self.rules.devices.values()) / 2
        columns = {}
        x = 0.0
        previous = None
        for number, slot in enumerate(slots):
            if previous is not None:
                kinds = {previous.kind, slot.kind}
                if kinds == {"gate", "contact"}:
                    x += rule("licon.1") / 2 + rule("licon.11a") + gate_half
                else:
                    x += rule("licon.1") / 2 + rule("licon.5a") + rule("difftap.3") / 2
            columns[number] = round(x, 4)
            previous = slot
        heights = {}
        self.height_notes = {}
        for number, slot in enumerate(slots):
            if slot.kind == "gate":
                heights[number], note = self.gate_heights(number)
                if note:
                    self.height_notes[number] = note
        decompositions = {}
        lone = []
        rest = []
        for terminal in fixed:
            (lone if terminal.side == "g" else rest).append(terminal)
        for net, group in sorted(by_net.items()):
            if net in SUPPLIES or len(group) == 1:
                continue
            choices = [[Wire(net, net, list(group))]]
            split = row_split(net, group, "np")
            if len(split) > 1:
                choices.append(split)
            reached = sorted({terminal.slot for terminal in group})
            if len(reached) > 2:
                # a trunk from each terminal column to the next, so that the net may change track there
                chain = []
                for index, (first, second) in enumerate(zip(reached, reached[1:])):
                    members = [terminal for terminal in group if terminal.slot in (first, second)]
                    chain.append(Wire(f"{net}_{index}", net, members))
                choices.append(chain)
            decompositions[net] = choices
        geometry = model_geometry(self.rules, self.template)
        # li1 trunks may also run at the poly contact heights, where they pass gates whose contacts sit at the
        # other height and meet those of their own net; met1 stays on the block's tracks
        grid = set(channel.tracks)
        tracks = sorted(grid | {height for values in heights.values() for height in values})
        channel = Channel(tracks, channel.spacing, channel.via_pad, channel.wire_half, channel.limit_low,
                          channel.limit_high, channel.max_jog, channel.pad_half, channel.metal)
        self.channel = channel
        pins = [port for port in self.cell.inputs + self.cell.outputs if port not in SUPPLIES]
        assigner = Assigner(channel, geometry, columns, heights, decompositions, rest, lone, label=self.name,
                            pins=pins, landings=self.rules.landings(),
                            metal_tracks=[index for index, y in enumerate(tracks) if y in grid],
                            opposite=self.cell.opposite, near=self.template["met1_grid"]["pitch"])
        wires, chosen = assigner.solve()
        self.assigner = assigner
        self.pad_heights = chosen

        # gate terminals take the chosen height as their window, so that branches, vias and drops meet it
        windows = {}
        for wire in wires:
            for index, terminal in enumerate(wire.terminals):
                if terminal.side == "g":
                    height = chosen[terminal.slot]
                    key = id(terminal)
                    if key not in windows:
                        windows[key] = Terminal(terminal.net, terminal.slot, "g", height, height, terminal.gate_rows)
                    wire.terminals[index] = windows[key]
        fixed_all = list(rest)
        half = rule("li.1") / 2
        for terminal in lone:
            height = chosen[terminal.slot]
            fixed_all.append(Terminal(terminal.net, terminal.slot, "g", height - half, height + half,
                                      terminal.gate_rows))
        routing = Routing(list(channel.tracks), wires, fixed_all, [])
        routing.vias = channel.vias(wires)
        routing.drops = [(wire.name, terminal, *channel.drop(terminal, channel.tracks[wire.track]))
                         for wire in wires for terminal in wire.terminals if wire.dropped(terminal)]
        return routing

    def pad_pitch(self):
        """Least centre distance in y of poly contacts on neighbouring gates at the contacted pitch."""
        rule = self.rule
        licon = rule("licon.1")
        length = min(device["min_l"] for device in self.rules.devices.values())
        pitch = length + 2 * rule("licon.11a") + licon
        gap = self.rules.to_steps(pitch - licon - 2 * rule("licon.8"), "poly pad gap")
        rise = diagonal_steps(self.step("poly.2"), gap)
        return round(licon + 2 * rule("licon.8a") + rise * self.rules.grid, 4)

    def stagger(self, routing, reach, gate_pads):
        """Each shared gate's poly contact at the height the channel assignment chose, with its li1 from
        there to every track it meets."""
        tracks = routing.tracks
        pad_half = self.rule("licon.1") / 2 + self.rule("li.5")
        slots = set()
        for terminal in routing.fixed:
            if terminal.side == "g" and terminal.gate_rows == ("n", "p"):
                slots.add(terminal.slot)
        for wire in routing.wires:
            for terminal in wire.terminals:
                if terminal.side == "g" and terminal.gate_rows == ("n", "p"):
                    slots.add(terminal.slot)
        self.single_height = [self.height_notes[slot] for slot in sorted(slots) if slot in self.height_notes]
        for slot in sorted(slots):
            # the branches already reach from the chosen height to each track, or hold only the pad where
            # the trunk drops to a via on it
            choice = self.pad_heights[slot]
            key = (slot, "g", ("n", "p"))
            gate_pads[key] = [choice]
            low, high = reach.get(key, (choice - pad_half, choice + pad_half))
            reach[key] = (min(low, choice - pad_half), max(high, choice + pad_half))

    def draw(self, slots, routing):
        graph = self.graph
        rule = self.rule
        licon = rule("licon.1")
        tracks = routing.tracks
        half = rule("li.1") / 2

        # li1 reach of each terminal after routing
        reach = {}
        gate_pads = {}
        for wire in routing.wires:
            y = tracks[wire.track]
            for terminal in wire.terminals:
                low, high = self.channel.branch(terminal, y, wire.dropped(terminal))
                key = (terminal.slot, terminal.side, terminal.gate_rows)
                old = reach.get(key)
                reach[key] = (min(low, old[0]), max(high, old[1])) if old else (low, high)
                if terminal.side == "g":
                    gate_pads.setdefault(key, []).append(self.channel.pad_y(terminal, y))
        for terminal in routing.fixed:
            if terminal.side == "g":
                key = (terminal.slot, terminal.side, terminal.gate_rows)
                reach[key] = (terminal.low, terminal.high)
                gate_pads[key] = [snap((terminal.low + terminal.high) / 2)]
        self.stagger(routing, reach, gate_pads)

        # a pin's li1 grows along its column to each of its landings
        via = rule("ct.1") / 2
        for landing in self.assigner.chosen:
            slot, side, rows = landing.key
            if side in ("n", "p"):
                net, pieces, low, high = self.contacts[(slot, side)]
                low, high = reach.get(landing.key, (low, high))
            else:
                low, high = reach[landing.key]
            reach[landing.key] = (min(low, landing.y - via), max(high, landing.y + via))

        need = self.rules.to_steps(self.assigner.geo.pad_shift, "contact shift off the gate centre")
        self.pad_shift = {slot: way * need for slot, way in self.assigner.shifts.items() if way}
        self.anchor = {}
        self.licons = {}
        self.li1 = {}
        self.pin_shapes = {}
        self.polys = {}

        # DIFFUSION CONTACTS
        for (number, row), (net, pieces, low, high) in sorted(self.contacts.items()):
            contact = self.shape(f"licon_{row}{number}", "licon", net, pieces[0][0], pieces[-1][1], (number, number), pieces)
            graph.width(contact, self.step("licon.1"), "licon.1", exact=True)
            key = (number, row, ())
            reach_low, reach_high = reach.get(key, (low, high))
            strip = self.shape(f"li_{row}{number}", "li1", net, min(low, reach_low), max(high, reach_high), (number, number))
            graph.tie(contact.left, strip.left, 0, "li.5", "strip on contacts")
            graph.tie(contact.right, strip.right, 0, "li.5", "strip on contacts")
            self.licons[(number, row)] = contact
            self.li1[key] = strip
            self.pin_shapes.setdefault(net, []).append(strip)

        for (number, row), contact in self.licons.items():
            if row == "p" and (number, "n") in self.licons:
                graph.tie(self.licons[(number, "n")].left, contact.left, 0, "licon.1", "contact column in line")

        # GATES
        endcap = rule("poly.8")
        for number, slot in enumerate(slots):
            if slot.kind != "gate":
                continue
            transistors = slot.rows
            length = transistors["n"].l
            shared = transistors["n"].gate == transistors["p"].gate
            n_top = self.ndiff_edge + transistors["n"].w
            p_bottom = self.pdiff_edge - transistors["p"].w
            if shared and abs(transistors["n"].l - transistors["p"].l) > 1e-9:
                raise CompactionError(f"gate column {number}: {transistors['n'].name} has L {transistors['n'].l:g} um "
                                      f"and {transistors['p'].name} {transistors['p'].l:g} um, but the gate they share "
                                      "is one poly of one length")
            if shared:
                key = (number, "g", ("n", "p"))
                pads = gate_pads[key]
                poly = self.shape(f"poly{number}", "poly", transistors["n"].gate,
                                  self.ndiff_edge - endcap, self.pdiff_edge + endcap, (number, number))
                graph.width(poly, self.length_steps(transistors["n"]), "poly.1a", exact=True)
                parts = {"n": poly, "p": poly}
                self.pad(number, poly, transistors["n"].gate, key, pads, reach)
            else:
                parts = {}
                for row in ("n", "p"):
                    key = (number, "g", (row,))
                    pads = gate_pads[key]
                    pad_half = licon / 2 + rule("licon.8a")
                    if row == "n":
                        y0, y1 = self.ndiff_edge - endcap, max(max(pads) + pad_half, n_top + endcap)
                    else:
                        y0, y1 = min(min(pads) - pad_half, p_bottom - endcap), self.pdiff_edge + endcap
                    poly = self.shape(f"poly{row}{number}", "poly", transistors[row].gate, y0, y1, (number, number))
                    graph.width(poly, self.length_steps(transistors[row]), "poly.1a", exact=True)
                    parts[row] = poly
                    self.pad(number, poly, transistors[row].gate, key, pads, reach)
                graph.tie(parts["n"].left, parts["p"].left, 0, "poly.1a", "split gate in line")
            self.polys[number] = parts

            # contact to gate, both sides, each row
            for row in ("n", "p"):
                for neighbour in (number - 1, number + 1):
                    contact = self.licons.get((neighbour, row))
                    if contact is None:
                        continue
                    if neighbour < number:
                        graph.space(contact, parts[row], self.step("licon.11a"), "licon.11a")
                    else:
                        graph.space(parts[row], contact, self.step("licon.11a"), "licon.11a")

        # DOGLEGS
        for (net, column), (low, high) in sorted(routing.jogs.items()):
            jog = self.shape(f"jog{column}", "li1", net, low, high, (column, column))
            graph.width(jog, self.step("li.1"), "li.1", exact=True)
            self.li1[(column, "j", ())] = jog

        # DIFFUSION
        self.p_runs = []
        for row, runs in self.placement.runs.items():
            for index, (first, last) in enumerate(runs):
                contacts = [self.licons[(n, row)] for n in range(first, last + 1) if (n, row) in self.licons]
                gates = [self.polys[n][row] for n in range(first, last + 1) if n in self.polys]
                if not gates:
                    continue
                heights = [self.diffusion_height[n][row] for n in range(first, last + 1) if n in self.polys]
                self.diffusion(row, index, first, last, contacts, gates, heights)

        # TRUNKS
        placed_vias = {}
        drops = {(name, terminal.slot, terminal.side): (low, high)
                 for name, terminal, low, high in routing.drops}
        for wire in routing.wires:
            y = tracks[wire.track]
            ends = [self.li1[(t.slot, t.side, tuple(t.gate_rows))] for t in wire.terminals]
            ends.sort(key=lambda shape: shape.span[0])
            first, last = wire.span
            if wire.layer == "li1":
                trunk = self.shape(f"trunk_{wire.name}", "li1", wire.net, y - half, y + half, (first, last))
                graph.tie(ends[0].left, trunk.left, 0, "li.1", f"trunk {wire.name} starts on its branch")
                graph.tie(ends[-1].right, trunk.right, 0, "li.1", f"trunk {wire.name} ends on its branch")
                self.pin_shapes.setdefault(wire.net, []).append(trunk)
                continue
            pads = []
            for name, terminal, via_y in routing.vias:
                if name != wire.name:
                    continue
                end = self.li1[(terminal.slot, terminal.side, tuple(terminal.gate_rows))]
                dropped = drops.get((name, terminal.slot, terminal.side))
                key = (wire.net, terminal.slot, terminal.side, via_y)
                if key in placed_vias and dropped is None:
                    pads.append(placed_vias[key])
                    continue
                via = self.shape(f"mcon_{wire.name}", "mcon", wire.net, via_y - licon / 2, via_y + licon / 2, end.span)
                graph.width(via, self.step("ct.1"), "ct.1", exact=True)
                graph.tie(end.left, via.left, 0, "ct.1", "via on its branch")
                if dropped is None:
                    # m1.5 on one pair of opposite sides: in x on a wide pad, in y on a tall one
                    tall = (terminal.slot, terminal.side) in wire.tall
                    y_rule, x_rule = ("m1.5", "m1.4") if tall else ("m1.4", "m1.5")
                    pad = self.shape(f"m1pad_{wire.name}", "met1", wire.net, via_y - licon / 2 - rule(y_rule),
                                     via_y + licon / 2 + rule(y_rule), end.span)
                    graph.enclose(pad, via, self.step(x_rule), x_rule)
                    graph.tie(pad.left, via.left, self.step(x_rule), x_rule, "tall via pad" if tall else "via pad")
                    placed_vias[key] = pad
                else:
                    pad = self.shape(f"m1drop_{wire.name}", "met1", wire.net, dropped[0], dropped[1], end.span)
                    side = "m1.5" if self.channel.wide_drop(terminal) else "m1.4"
                    graph.tie(pad.left, via.left, self.step(side), side, "met1 down to its via")
                    graph.tie(via.right, pad.right, self.step(side), side, "met1 down to its via")
                pads.append(pad)
            pads.sort(key=lambda shape: shape.span[0])
            trunk = self.shape(f"m1_{wire.name}", "met1", wire.net, y - rule("m1.1") / 2, y + rule("m1.1") / 2,
                               (first, last))
            graph.tie(pads[0].left, trunk.left, 0, "m1.1", f"trunk {wire.name} starts on its via")
            graph.tie(pads[-1].right, trunk.right, 0, "m1.1", f"trunk {wire.name} ends on its via")

        self.landings()
        self.implant()
        self.npc_runs()
        self.spacing()

    def landings(self):
        """Each chosen landing as met1 keep-outs of its pin's net, the router's via pad and its stub, which
        are never drawn: the spacing arcs keep other metal off them."""
        graph = self.graph
        rule = self.rule
        pad_x, pad_y = rule("landing.pad_x"), rule("landing.pad_y")
        via = rule("ct.1")
        reach = self.step("landing.stub") + self.step("m1.1") // 2
        self.keepouts = []
        for landing in self.assigner.chosen:
            y = landing.y
            li = self.li1.get(landing.key)
            if li is None or li.net != landing.net or not li.y0 <= y - via / 2 + 1e-9 <= y + via / 2 <= li.y1 + 1e-9:
                raise CompactionError(f"landing of {landing.net} at slot {landing.column}, y {y:.3f} um, "
                                      "has no li1 of its net under it")
            overhang = self.rules.to_steps((pad_x - via) / 2, "landing pad past its via")
            pad = self.shape(f"landing_{landing.net}", "met1", landing.net, y - pad_y / 2, y + pad_y / 2, li.span)
            graph.tie(li.left, pad.left, -overhang, "landing.pad_x", "router's via pad on a pin")
            graph.tie(li.right, pad.right, overhang, "landing.pad_x", "router's via pad on a pin")
            stub = self.shape(f"landing_stub_{landing.net}", "met1", landing.net, y - rule("m1.1") / 2,
                              y + rule("m1.1") / 2, li.span)
            centre = self.step("ct.1") // 2
            if landing.way > 0:
                graph.tie(li.left, stub.left, centre, "landing.stub", "router's stub east of its via")
                graph.tie(stub.left, stub.right, reach, "landing.stub", "router's stub east of its via")
            else:
                graph.tie(stub.right, li.right, centre, "landing.stub", "router's stub west of its via")
                graph.tie(stub.left, stub.right, reach, "landing.stub", "router's stub west of its via")
            self.keepouts += [pad, stub]

    def pad(self, number, poly, net, key, pads, reach):
        graph = self.graph
        rule = self.rule
        licon = rule("licon.1")
        pad_y = min(pads)
        top_y = max(pads)
        poly_pad = self.shape(f"polypad{number}", "poly", net, pad_y - licon / 2 - rule("licon.8a"),
                              top_y + licon / 2 + rule("licon.8a"), (number, number))
        contact = self.shape(f"pc{number}", "licon", net, pad_y - licon / 2, top_y + licon / 2, (number, number),
                             [(snap(y - licon / 2), snap(y + licon / 2)) for y in sorted(set(pads))])
        graph.width(contact, self.step("licon.1"), "licon.1", exact=True)
        graph.tie(poly_pad.left, contact.left, self.step("licon.8"), "licon.8", "poly pad")
        graph.tie(contact.right, poly_pad.right, self.step("licon.8"), "licon.8", "poly pad")
        # an odd overhang leaves the pad half a step left of the gate centre
        overhang = self.step("licon.1") + 2 * self.step("licon.8") - self.poly_length(poly)
        shift = self.pad_shift.get(number, 0)
        graph.tie(poly.left, poly_pad.left, shift - overhang // 2, "licon.8",
                  "pad off the gate centre, away from a crossing strip" if shift else "pad centred on gate")
        reach_low, reach_high = reach[key]
        lift = rule("li.5")
        low = min(reach_low, pad_y - licon / 2 - lift)
        high = max(reach_high, top_y + licon / 2 + lift)
        li = self.shape(f"li_g{number}", "li1", net, low, high, (number, number))
        # the li1 pad takes its li.5 overhang in y, so that it stays one contact wide beside the strips
        graph.tie(li.left, contact.left, 0, "li.5", "li1 over poly contact")
        graph.tie(contact.right, li.right, 0, "li.5", "li1 over poly contact")
        npc = self.shape(f"npc{number}", "npc", net, pad_y - licon / 2 - rule("licon.15"),
                         top_y + licon / 2 + rule("licon.15"), (number, number))
        graph.tie(npc.left, contact.left, self.step("licon.15"), "licon.15", "npc over poly contact")
        graph.tie(contact.right, npc.right, self.step("licon.15"), "licon.15", "npc over poly contact")
        self.li1[key] = li
        self.pin_shapes.setdefault(net, []).append(li)

    def length_steps(self, transistor):
        return self.rules.to_steps(transistor.l, f"{transistor.name} l")

    def poly_length(self, poly):
        for arc in self.graph.arcs:
            if arc.tail == poly.left and arc.head == poly.right:
                return arc.steps
        raise CompactionError(f"{poly.name} has no length")

    def diffusion(self, row, index, first, last, contacts, gates, heights):
        graph = self.graph
        rule = self.rule
        height = max(heights)
        if row == "n":
            y0, y1 = self.ndiff_edge, self.ndiff_edge + height
        else:
            y0, y1 = self.pdiff_edge - height, self.pdiff_edge
        diff = self.shape(f"diff_{row}{index}", "diff", f"run_{row}{index}", y0, y1, (first, last))
        if row == "p":
            self.p_runs.append(diff)
        graph.arc(diff.left, diff.right, self.step("difftap.1"), "difftap.1", "diffusion width")
        edge = contacts[0] if contacts[0].span[0] <= gates[0].span[0] else None
        if edge is not None:
            rule_name = self.end_enclosure(diff, edge)
            graph.tie(diff.left, edge.left, self.step(rule_name), rule_name, "diffusion past end contact")
        graph.arc(diff.left, gates[0].left, self.step("poly.7"), "poly.7", "diffusion past gate")
        edge = contacts[-1] if contacts[-1].span[1] >= gates[-1].span[1] else None
        if edge is not None:
            rule_name = self.end_enclosure(diff, edge)
            graph.tie(edge.right, diff.right, self.step(rule_name), rule_name, "diffusion past end contact")
        graph.arc(gates[-1].right, diff.right, self.step("poly.7"), "poly.7", "diffusion past gate")
        for contact in contacts:
            graph.enclose(diff, contact, self.step("licon.5a"), "licon.5a")
        if len(set(heights)) > 1:
            raise CompactionError(f"row {row} run {index} mixes widths {sorted(set(heights))}; "
                                  "split it with a diffusion break")

    def end_enclosure(self, diff, contact):
        """licon.5c asks 0.06 um on one pair of opposite sides, so an end contact with that much diffusion
        above and below it takes only the 0.04 um of licon.5a in x."""
        below = round((contact.y0 - diff.y0) / self.rules.grid)
        above = round((diff.y1 - contact.y1) / self.rules.grid)
        return "licon.5a" if min(below, above) >= self.step("licon.5c") else "licon.5c"

    # SPACING
    def y_gap(self, first, second):
        """Vertical clearance between two shapes in grid steps, negative where they overlap in y."""
        gap = max(first.y0, second.y0) - min(first.y1, second.y1)
        return round(gap / self.rules.grid)

    def spacing(self):
        # landings of one pin are alternatives, so they keep no spacing from each other
        kept = {shape.name for shape in self.keepouts}
        shapes = list(self.graph.shapes.values())
        by_layer = {}
        for shape in shapes:
            by_layer.setdefault(shape.layer, []).append(shape)
        for layer, name in SPACING.items():
            distance = self.step(name)
            group = by_layer.get(layer, [])
            if layer == "npc":
                group = [shape for shape in group if shape.name not in self.npc_merged]
            for first in group:
                for second in group:
                    if first is second or (first.net == second.net and first.name in kept and second.name in kept):
                        continue
                    gap = self.y_gap(first, second)
                    if gap >= distance:
                        continue
                    if first.span[1] < second.span[0]:
                        reach = diagonal_steps(distance, gap) if gap > 0 else distance
                        self.graph.space(first, second, reach, name)
                    elif second.span[1] < first.span[0]:
                        continue
                    elif first.net != second.net and first.name < second.name:
                        raise CompactionError(f"{first.name} ({first.net}) and {second.name} ({second.net}) "
                                              f"share a column on {layer} within {self.rule(name)} um")

        # poly contacts against diffusion of other columns, and against psdm (licon.9) along the diagonal
        to_pdiff = self.step("licon.9") + self.step("nsd.5a")
        for pad in by_layer.get("licon", []):
            if not pad.name.startswith("pc"):
                continue
            for diff in by_layer.get("diff", []):
                name, limit = ("licon.9", to_pdiff) if diff.name.startswith("diff_p") else ("licon.14", self.step("licon.14"))
                self.keep_apart(pad, diff, limit, name)
            for implant in by_layer.get("psdm", []):
                self.keep_apart(pad, implant, self.step("licon.9"), "licon.9")

    def keep_apart(self, pad, other, limit, name):
        gap = self.y_gap(pad, other)
        if gap >= limit:
            return
        distance = diagonal_steps(limit, gap) if gap > 0 else limit
        if pad.span[1] < other.span[0]:
            self.graph.space(pad, other, distance, name)
        elif other.span[1] < pad.span[0]:
            self.graph.space(other, pad, distance, name)
        else:
            raise CompactionError(f"{pad.name} sits {self.graph.um(gap):.3f} um from {other.name}, under {name}")

    # NPC
    def npc_runs(self):
        """Neighbouring poly contacts share one npc box while that box keeps npc.4 from every diffusion
        under it, so staggered contacts get no npc.2 arc between them.

        The box of a run is a shape of its own and takes the npc.2 arcs for its contacts, because its corner
        reaches the height of one contact at the column of another.
        """
        graph = self.graph
        shapes = sorted((shape for shape in graph.shapes.values() if shape.layer == "npc"),
                        key=lambda shape: shape.span[0])
        margin = self.rule("npc.gate")
        self.npc_chains = []
        for shape in shapes:
            chain = self.npc_chains[-1] if self.npc_chains else None
            if chain is not None:
                low = min(item.y0 for item in chain + [shape])
                high = max(item.y1 for item in chain + [shape])
                first = chain[0].span[0]
                clear = True
                for number in range(first, shape.span[1] + 1):
                    for row, width in self.diffusion_height.get(number, {}).items():
                        if row == "n" and low - (self.ndiff_edge + width) < margin - 1e-9:
                            clear = False
                        if row == "p" and (self.pdiff_edge - width) - high < margin - 1e-9:
                            clear = False
                if clear:
                    chain.append(shape)
                    continue
            self.npc_chains.append([shape])

        # one box shape per run of two or more
        self.npc_merged = set()
        self.npc_boxes = []
        for chain in self.npc_chains:
            if len(chain) == 1:
                self.npc_boxes.append(chain[0])
                continue
            first, last = chain[0], chain[-1]
            box = self.shape("npcbox", "npc", None, min(item.y0 for item in chain), max(item.y1 for item in chain),
                             (first.span[0], last.span[1]))
            graph.tie(box.left, first.left, 0, "licon.15", "npc box over a run of poly contacts")
            graph.tie(last.right, box.right, 0, "licon.15", "npc box over a run of poly contacts")
            for item in chain[1:-1]:
                graph.enclose(box, item, 0, "licon.15")
            self.npc_merged.update(item.name for item in chain)
            self.npc_boxes.append(box)

    # PSDM
    def implant(self):
        """psdm per cell: one piece over each p run, raised to the run's own diffusion, joined at the breaks.

        For an implant width from each cell edge psdm stays at the template's level, because the cell's
        outline is an edge of psdm when the cell stands alone and a step inside that width breaks nsd.1.
        """
        graph = self.graph
        enclosure = self.step("nsd.5a")
        width = self.step("nsd.1")
        floor, top = self.template["psdm"][0]
        pieces = []
        for diff in self.p_runs:
            piece = self.shape("psdm_run", "psdm", None, diff.y0 - self.rule("nsd.5a"), top, diff.span)
            graph.tie(piece.left, diff.left, enclosure, "nsd.5a", "psdm encloses p diffusion")
            graph.tie(diff.right, piece.right, enclosure, "nsd.5a", "psdm encloses p diffusion")
            if pieces:
                before = pieces[-1]
                join = self.shape("psdm_join", "psdm", None, max(before.y0, piece.y0), top,
                                  (before.span[1] + 1, piece.span[0] - 1))
                graph.tie(before.right, join.left, 0, "nsd.5a", "psdm joined across a break")
                graph.tie(join.right, piece.left, 0, "nsd.5a", "psdm joined across a break")
            pieces.append(piece)
        self.psdm_right = None
        if not pieces:
            return

        # left edge: from the edge to the first run or an implant width, whichever is further
        left = self.shape("psdm_left", "psdm", None, floor, top, (-1, -1))
        graph.tie(LEFT, left.left, 0, "nsd.1", "psdm at the cell edge")
        graph.arc(left.left, left.right, width, "nsd.1", "psdm at the template level by the cell edge")
        graph.arc(pieces[0].left, left.right, 0, "nsd.1", "psdm at the cell edge reaches the first run")

        # right edge: an implant width back from the edge, and the last run's level carried up to it
        columns = len(self.placement.slots)
        right = self.shape("psdm_right", "psdm", None, floor, top, (columns, columns))
        graph.tie(right.left, RIGHT, width, "nsd.1", "psdm at the template level by the cell edge")
        graph.arc(right.left, right.right, width, "nsd.1", "psdm at the template level by the cell edge")
        last = pieces[-1]
        tail = self.shape("psdm_tail", "psdm", None, last.y0, top, (last.span[1] + 1, columns))
        graph.tie(last.right, tail.left, 0, "nsd.5a", "psdm carried to the cell edge")
        graph.arc(tail.left, tail.right, 0, "nsd.5a", "psdm carried to the cell edge")
        graph.arc(right.left, tail.right, 0, "nsd.5a", "psdm carried to the cell edge")
        self.psdm_right = right

    def finish(self):
        graph = self.graph
        for shape in graph.shapes.values():
            if shape.layer == "psdm":
                continue
            margin = (self.step(SPACING[shape.layer]) + 1) // 2
            graph.arc(LEFT, shape.left, margin, "boundary", f"{shape.layer} half spacing to the cell edge")
            graph.arc(shape.right, RIGHT, margin, "boundary", f"{shape.layer} half spacing to the cell edge")
        self.width_without_landings = graph.width_without([shape.name for shape in self.keepouts])
        raw = graph.solve()
        site = self.template["site_width"]
        width = round_up(raw, site)
        if self.psdm_right is not None:
            self.psdm_right.x1 = width
        return raw, width


def model_geometry(rules, tpl):
    """What the channel assignment needs of the rules, for one template."""
    rule = rules.value
    gate_half = min(device["min_l"] for device in rules.devices.values()) / 2
    return Geometry(
        li_space=rule("li.3"), m1_space=rule("m1.2"), li_half=rule("li.1") / 2,
        pad_x_half=rule("ct.1") / 2 + rule("m1.5"),
        pad_y_half=rule("ct.1") / 2 + rule("m1.4"),
        tall_x_half=rule("ct.1") / 2 + rule("m1.4"), tall_y_half=rule("ct.1") / 2 + rule("m1.5"),
        poly_pad_half=rule("licon.1") / 2 + rule("licon.8"),
        poly_pad_y_half=rule("licon.1") / 2 + rule("licon.8a"), poly_space=rule("poly.2"),
        via_half=rule("ct.1") / 2, via_space=rule("ct.2"),
        pad_shift=rule("li.3") + rule("li.1") - (gate_half + rule("licon.11a") + rule("licon.1") / 2),
        poly_half=gate_half,
        rail_low=tpl["rail_met1"] / 2, rail_high=tpl["height"] - tpl["rail_met1"] / 2,
        grid=rules.grid,
        edge=rule("difftap.3") / 2 + rule("licon.5a") + rule("licon.1") / 2,
        landing_x_half=rule("landing.pad_x") / 2, landing_y_half=rule("landing.pad_y") / 2,
        landing_stub=rule("landing.stub") + rule("m1.1") / 2, landing_stub_half=rule("m1.1") / 2)


def metal_geometry(rules):
    rule = rules.value
    return {"space": rule("m1.2"), "half": rule("m1.1") / 2, "via_half": rule("ct.1") / 2,
            "pad_half": rule("ct.1") / 2 + rule("m1.4"), "end": rule("ct.1") / 2 + rule("m1.5")}


def row_split(net, group, rows):
    """A net with terminals in both rows may run a trunk over the n row, the p row or both, with vias on
    the strips. One joint wire then takes a terminal of each split row, the rest and the gates."""
    lower = [terminal for terminal in group if terminal.side == "n"]
    upper = [terminal for terminal in group if terminal.side == "p"]
    if not rows or not lower or not upper:
        return [Wire(net, net, group)]
    a, b = min(((a, b) for a in lower for b in upper), key=lambda pair: (abs(pair[0].slot - pair[1].slot), pair[0].slot))
    joint = [terminal for terminal in group if terminal.side == "g"]
    wires = []
    for row, members, anchor in (("n", lower, a), ("p", upper, b)):
        if row in rows and len(members) > 1:
            wires.append(Wire(f"{net}_{row}", net, members))
            joint.append(anchor)
        else:
            joint.extend(members)
    joint.sort(key=lambda terminal: terminal.slot)
    return [Wire(f"{net}_x", net, joint)] + wires


# TEMPLATE AND VIEWS
def build_layout(cell, rules, template="sh"):
    if cell.kind != "logic":
        return build_spacer(cell, rules, template)
    builder = Builder(cell, rules, template)
    raw, width = builder.build()

    tpl = builder.template
    kept = {shape.name for shape in builder.keepouts}
    shapes = [shape for shape in builder.graph.shapes.values()
              if (shape.x1 > shape.x0 or shape.layer != "psdm") and shape.name not in kept]
    fixed = [shape for shape in template_shapes(tpl, width, rules) if shape[0] != "psdm"]
    for npc in builder.npc_boxes:
        box = [npc.x0, npc.y0, npc.x1, npc.y1]
        for shape in shapes:
            if shape.layer != "diff":
                continue
            if shape.x1 <= box[0] or shape.x0 >= box[2]:
                continue
            gap = max(box[1], shape.y0) - min(box[3], shape.y1)
            if gap < rules.value("npc.gate") - 1e-9:
                raise CompactionError(f"npc over the poly contacts comes {gap:.3f} um from a gate")
        fixed.append(("npc", *box))

    pins = {}
    labels = []
    nets = {}
    for port in cell.inputs + cell.outputs:
        candidates = [shape for shape in builder.pin_shapes.get(port, []) if shape.layer == "li1"]
        if not candidates:
            raise CompactionError(f"port {port} has no li1 shape for its pin")
        best = max(candidates, key=lambda shape: ((shape.x1 - shape.x0) * (shape.y1 - shape.y0), -shape.x0))
        pins[port] = [("li1", best.x0, best.y0, best.x1, best.y1)]
        labels.append(("li1", port, snap((best.x0 + best.x1) / 2), snap((best.y0 + best.y1) / 2)))
        nets[port] = sorted({(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1) for shape in shapes
                             if shape.net == port and shape.layer in ("li1", "met1")})
    supply_pins(tpl, width, pins, labels)
    met1 = sum(shape.x1 - shape.x0 for shape in shapes if shape.layer == "met1" and shape.name.startswith("m1_"))
    report = {
        "raw_width": raw,
        "width": width,
        "height": tpl["height"],
        "area": round(width * tpl["height"], 4),
        "transistors": sum(len(d.expanded(template)) * d.sizes[template].nf for d in cell.devices),
        "met1_trunks": sum(1 for wire in builder.routing.wires if wire.layer == "met1"),
        "li1_trunks": sum(1 for wire in builder.routing.wires if wire.layer == "li1"),
        "met1_um": round(met1, 3),
        "vias": sum(1 for shape in shapes if shape.layer == "mcon"),
        "doglegs": builder.routing.doglegs,
        "critical": builder.graph.explain(),
        "single_height": builder.single_height,
        "pushes": [f"{gap_name(gap, len(builder.placement.slots))}: {steps * rules.grid:.3f} um, {layer} {about}"
                   for gap, steps, layer, about in builder.assigner.pushes],
        "landings": [(shape.net, round((shape.x0 + shape.x1) / 2, 3), round((shape.y0 + shape.y1) / 2, 3),
                      "east" if stub.x1 > shape.x1 else "west")
                     for shape, stub in zip(builder.keepouts[::2], builder.keepouts[1::2])],
        "width_without_landings": builder.width_without_landings,
        "side_by_side": [f"{a} on {la} beside {b} on {lb} over {overlap:.2f} um"
                         for a, b, la, lb, overlap in builder.assigner.coupled],
    }
    return Layout(builder.name, tpl, width, tpl["height"], shapes, fixed, pins, labels, report, nets)


def gap_name(gap, count):
    if gap < 0:
        return "left edge"
    if gap >= count - 1:
        return "right edge"
    return f"slots {gap}-{gap + 1}"


def template_shapes(tpl, width, rules):
    margin = tpl["well_margin"]
    fixed = []
    for y0, y1 in tpl["nwell"]:
        fixed.append(("nwell", -margin, y0, width + margin, y1))
    for layer in ("nsdm", "psdm", "hvtp", "areaid"):
        for y0, y1 in tpl[layer]:
            fixed.append(("areaid_sc" if layer == "areaid" else layer, 0.0, y0, width, y1))
    mcon = rules.value("ct.1")
    site = tpl["site_width"]
    for rail in tpl["rails"]:
        y = rail["y"]
        fixed.append(("met1", 0.0, y - tpl["rail_met1"] / 2, width, y + tpl["rail_met1"] / 2))
        fixed.append(("li1", 0.0, y - tpl["rail_li1"] / 2, width, y + tpl["rail_li1"] / 2))
        x = tpl["rail_mcon_x"]
        while x + mcon <= width + 1e-9:
            fixed.append(("mcon", snap(x), y - mcon / 2, snap(x + mcon), y + mcon / 2))
            x += site
    fixed.append(("boundary", 0.0, 0.0, width, tpl["height"]))
    return fixed


def supply_pins(tpl, width, pins, labels, body=True):
    for rail in tpl["rails"]:
        y = rail["y"]
        box = ("met1", 0.0, y - tpl["rail_met1"] / 2, width, y + tpl["rail_met1"] / 2)
        pins.setdefault(rail["net"], []).append(box)
        # every rail piece carries its label, so that a net with two rails (VGND in ubm_dh) has both
        if not any(label[1] == rail["net"] and label[3] == y for label in labels):
            labels.append(("met1", rail["net"], snap(min(0.23, width / 2)), y))
    if body:
        for net, y in tpl["body_labels"].items():
            layer = "pwell" if net == "VNB" else "nwell"
            labels.append((layer, net, snap(min(0.23, width / 2)), y))


def build_spacer(cell, rules, template):
    library = LIBRARY[template]
    tpl = rules.template(library)
    name = f"{library}__{cell.name}"
    width = round(cell.sites * tpl["site_width"], 4)
    fixed = template_shapes(tpl, width, rules)
    pins, labels = {}, []
    supply_pins(tpl, width, pins, labels, body=cell.kind == "fill")
    if cell.kind == "tap":
        taps = rules.table["tap"][library]
        fixed = [shape for shape in fixed if shape[0] not in ("nsdm", "psdm")]
        for layer in ("nsdm", "psdm"):
            for y0, y1 in taps[layer]:
                fixed.append((layer, 0.0, y0, width, y1))
        for entry in cell.taps:
            # a tap type may have more than one place in a template (ubm_dh has a p-tap at each VGND rail)
            for key, tap in taps.items():
                if key == entry["type"] or key.startswith(entry["type"] + "_"):
                    fixed.extend(tap_shapes(tap, width, rules))
    report = {"raw_width": width, "width": width, "height": tpl["height"],
              "area": round(width * tpl["height"], 4), "transistors": 0, "met1_trunks": 0,
              "li1_trunks": 0, "met1_um": 0.0, "vias": 0, "doglegs": [], "critical": [],
              "single_height": [], "pushes": []}
    return Layout(name, tpl, width, tpl["height"], [], fixed, pins, labels, report)


def tap_shapes(tap, width, rules):
    """Tap diffusion one licon wide, its contacts centred between the licon.7 margins, li1 to the rail."""
    licon = rules.value("licon.1")
    space = rules.value("licon.2")
    margin = rules.value("licon.7")
    x0 = snap((width - licon) / 2)
    x1 = snap(x0 + licon)
    low, high = tap["diff"]
    count = math.floor(round((high - low - 2 * margin + space) / (licon + space), 6))
    stack = count * licon + (count - 1) * space
    start = snap(low + (high - low - stack) / 2)
    shapes = [("tap", x0, low, x1, high)]
    for k in range(count):
        y = snap(start + k * (licon + space))
        shapes.append(("licon", x0, y, x1, snap(y + licon)))
    shapes.append(("li1", x0, tap["li1"][0], x1, tap["li1"][1]))
    return shapes
