from dataclasses import dataclass, field


class PlaceError(Exception):
    pass


@dataclass
class Transistor:
    """One physical device after stacks are expanded, oriented left net to right net."""
    name: str
    type: str
    gate: str
    left: str
    right: str
    w: float
    l: float


@dataclass
class Slot:
    kind: str                                   # contact, gate or gap
    rows: dict = field(default_factory=dict)    # row -> net (contact) or Transistor (gate)
    through: dict = field(default_factory=dict) # row -> net whose diffusion runs on across a gap


@dataclass
class Placement:
    slots: list
    runs: dict                                  # row -> list of (first slot, last slot, width)


def _physical(cell, device, template):
    size = device.sizes[template]
    if size.nf > 1:
        raise PlaceError(f"{device.name} has {size.nf} fingers; the placer draws one finger per "
                         "device so far, so list the fingers as devices of their own")
    parts = device.expanded(template)
    return [(part, size) for part in parts]


def _orient(row, run, before=None):
    """Chains the devices of one diffusion run so that neighbours share a net.

    A lone device turns its net shared with the contact before the break towards that break.
    """
    chain = []
    for index, (part, size) in enumerate(run):
        ends = [part.d, part.s]
        if index == 0:
            if len(run) == 1 and before in ends:
                right = part.s if before == part.d else part.d
            elif len(run) > 1:
                following = run[1][0]
                shared = [net for net in ends if net in (following.d, following.s)]
                if not shared:
                    raise PlaceError(f"row {row}: {part.name} and {following.name} share no net")
                right = shared[0]
            else:
                right = part.d
            left = part.s if right == part.d else part.d
        else:
            left = chain[-1].right
            if left not in ends:
                raise PlaceError(f"row {row}: {chain[-1].name} and {part.name} share no net")
            right = part.s if left == part.d else part.d
        chain.append(Transistor(part.name, part.type, part.g, left, right, size.w, size.l))
    return chain


def _row_items(cell, row, template):
    devices = {device.name: device for device in cell.devices}
    runs = [[]]
    for token in cell.placement[row]:
        if token == "|":
            runs.append([])
        else:
            runs[-1].extend(_physical(cell, devices[token], template))
    runs = [run for run in runs if run]

    # items: ("C", net), ("G", transistor), ("B", None)
    items = []
    for number, run in enumerate(runs):
        if number:
            items.append(("B", None))
        chain = _orient(row, run, items[-2][1] if items else None)
        items.append(("C", chain[0].left))
        for transistor in chain:
            items.append(("G", transistor))
            items.append(("C", transistor.right))
    return items


def _between_gates(items):
    """Splits a row into the contact groups around its gates: each is [net] or [net, None, net]."""
    groups = [[]]
    gates = []
    for kind, value in items:
        if kind == "G":
            gates.append(value)
            groups.append([])
        elif kind == "C":
            groups[-1].append(value)
        else:
            groups[-1].append(None)
    return gates, groups


def place(cell, template):
    rows = {row: _row_items(cell, row, template) for row in ("n", "p")}
    split = {row: _between_gates(rows[row]) for row in rows}
    if len(split["n"][0]) != len(split["p"][0]):
        raise PlaceError(f"rows n and p have {len(split['n'][0])} and {len(split['p'][0])} gates; "
                         "the placer aligns gates column by column")

    slots = []
    gate_count = len(split["n"][0])
    for index in range(gate_count + 1):
        groups = {row: split[row][1][index] for row in rows}
        broken = any(len(group) == 3 for group in groups.values())
        if broken:
            first = Slot("contact")
            gap = Slot("gap")
            second = Slot("contact")
            for row, group in groups.items():
                if len(group) == 3:
                    first.rows[row] = group[0]
                    second.rows[row] = group[2]
                else:
                    first.rows[row] = group[0]
                    second.rows[row] = group[0]
                    gap.through[row] = group[0]
            slots.extend([first, gap, second])
        else:
            slots.append(Slot("contact", {row: group[0] for row, group in groups.items()}))
        if index < gate_count:
            slots.append(Slot("gate", {row: split[row][0][index] for row in rows}))

    # trim the outer contact slots of a row whose first or last gate is missing
    runs = {}
    for row in rows:
        runs[row] = []
        start = None
        for number, slot in enumerate(slots):
            if slot.kind == "gap" and row not in slot.through:
                if start is not None:
                    runs[row].append((start, number - 1))
                start = None
            elif start is None:
                start = number
        if start is not None:
            runs[row].append((start, len(slots) - 1))
    return Placement(slots, runs)
