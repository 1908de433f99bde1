import pytest

from ubmorph.layout.cell import metal_geometry
from ubmorph.layout.route import Channel, RouteError, Terminal, Wire
from ubmorph.rules import load_rules

TRACKS = [0.495, 0.835, 1.175, 1.515, 1.855, 2.225]


@pytest.fixture
def channel():
    return Channel(TRACKS, spacing=0.17, via_pad=0.37, wire_half=0.085, limit_low=0.255, limit_high=2.465,
                   max_jog=0.35, pad_half=0.165, metal=metal_geometry(load_rules()))


def n_strip(net, slot):
    return Terminal(net, slot, "n", 0.255, 0.585)


def p_strip(net, slot):
    return Terminal(net, slot, "p", 2.135, 2.465)


def gate(net, slot, rows=("n", "p")):
    return Terminal(net, slot, "g", 0.93, 1.525, rows)


def wire(net, *terminals):
    return Wire(net, net, list(terminals))


def apart(first, second, spacing):
    return first[1] + spacing <= second[0] + 1e-9 or second[1] + spacing <= first[0] + 1e-9


def overlap(first, second):
    return not (first[1] < second[0] or second[1] < first[0])


def crossings(channel, routing, trunk):
    """li1 of other nets that a trunk on li1 would touch: (net, slot)."""
    y = routing.tracks[trunk.track]
    band = (y - channel.wire_half, y + channel.wire_half)
    first, last = trunk.span
    return [(net, slot) for net, slot, low, high in channel.li1_extents(routing.wires, routing.fixed)
            if net != trunk.net and first <= slot <= last and not apart(band, (low, high), channel.spacing)]


def problems(channel, routing):
    """Everything that makes a routing illegal, as readable strings."""
    found = []
    wires = routing.wires
    tracks = routing.tracks

    # tracks and reach
    for item in wires:
        if not 0 <= item.track < len(tracks):
            found.append(f"{item.name} has no track")
            continue
        for terminal in item.terminals:
            if not channel.reachable(terminal, tracks[item.track]):
                found.append(f"{item.name} cannot reach slot {terminal.slot} from track {item.track}")

    # one track, one net at a time
    for first in wires:
        for second in wires:
            if first.name < second.name and first.net != second.net and first.track == second.track \
                    and overlap(first.span, second.span):
                found.append(f"{first.name} and {second.name} overlap on track {first.track}")

    # vertical constraints
    for upper in wires:
        for lower in wires:
            if upper.net == lower.net:
                continue
            for top in upper.terminals:
                for bottom in lower.terminals:
                    if upper.dropped(top) or lower.dropped(bottom):
                        continue
                    if top.slot == bottom.slot and top.side == "p" and bottom.side == "n" \
                            and upper.track <= lower.track:
                        found.append(f"{upper.name} must lie above {lower.name} in slot {top.slot}")

    # li1 in each column
    pieces = channel.li1_extents(wires, routing.fixed)
    for index, (net, slot, low, high) in enumerate(pieces):
        for other_net, other_slot, other_low, other_high in pieces[index + 1:]:
            if slot == other_slot and net != other_net \
                    and not apart((low, high), (other_low, other_high), channel.spacing):
                found.append(f"li1 of {net} and {other_net} too close in slot {slot}")

    # li1 trunks
    for item in wires:
        if item.layer == "li1" and crossings(channel, routing, item):
            found.append(f"li1 trunk {item.name} crosses {crossings(channel, routing, item)}")
        for other in wires:
            if item.name < other.name and item.net != other.net and "li1" == item.layer == other.layer \
                    and overlap(item.span, other.span) \
                    and abs(tracks[item.track] - tracks[other.track]) < 2 * channel.wire_half + channel.spacing:
                found.append(f"li1 trunks {item.name} and {other.name} too close")

    # vias in each column
    by_name = {item.name: item for item in wires}
    vias = [(terminal.slot, y, by_name[name].net) for name, terminal, y in channel.vias(wires)]
    for slot, y, net in vias:
        for other_slot, other_y, other_net in vias:
            if slot == other_slot and net < other_net and abs(y - other_y) < channel.via_pad - 1e-9:
                found.append(f"vias of {net} and {other_net} too close in slot {slot}")

    # met1 down to dropped terminals against every other met1 in the column
    metal = channel.metal
    for item in wires:
        for terminal in item.terminals:
            if not item.dropped(terminal):
                continue
            low, high = channel.drop(terminal, tracks[item.track])
            for other in wires:
                if other.net == item.net or other.layer != "met1":
                    continue
                for other_low, other_high in channel.metal_in(other, tracks[other.track], terminal.slot):
                    if not apart((low, high), (other_low, other_high), metal["space"]):
                        found.append(f"met1 of {other.name} on the drop of {item.name} in slot {terminal.slot}")
    return found


def joined(routing):
    """Every terminal the routing connects, leaving out dogleg joints."""
    return sorted((terminal.net, terminal.slot, terminal.side) for item in routing.wires
                  for terminal in item.terminals if terminal.side != "j")


# VERTICAL CONSTRAINT CYCLE

def crossed_pair():
    return [wire("X", n_strip("X", 0), p_strip("X", 4)),
            wire("Y", p_strip("Y", 0), n_strip("Y", 4))]


@pytest.mark.parametrize("reverse", [False, True], ids=["xy", "yx"])
def test_cycle_routed_on_met1_without_break(channel, reverse):
    wires = crossed_pair()[::-1] if reverse else crossed_pair()
    routing = channel.route(wires, [])

    assert routing.doglegs == []
    dropped = [item for item in routing.wires if item.drops]
    assert len(dropped) == 1
    assert dropped[0].layer == "met1"
    assert len(routing.drops) == 1
    name, terminal, low, high = routing.drops[0]
    assert name == dropped[0].name
    assert problems(channel, routing) == []
    assert joined(routing) == [("X", 0, "n"), ("X", 4, "p"), ("Y", 0, "p"), ("Y", 4, "n")]


@pytest.mark.parametrize("reverse", [False, True], ids=["xy", "yx"])
def test_cycle_broken_in_free_column(channel, reverse):
    wires = crossed_pair()[::-1] if reverse else crossed_pair()
    routing = channel.route(wires, [], free=[2], crossings=False)

    assert len(routing.doglegs) == 1
    net, column = routing.doglegs[0]
    assert net in ("X", "Y")
    assert column == 2
    pieces = [item for item in routing.wires if item.net == net]
    assert len(pieces) == 2
    for piece in pieces:
        assert (2, "j") in [(terminal.slot, terminal.side) for terminal in piece.terminals]
    assert (net, 2) in routing.jogs

    assert problems(channel, routing) == []
    assert joined(routing) == [("X", 0, "n"), ("X", 4, "p"), ("Y", 0, "p"), ("Y", 4, "n")]


def test_cycle_without_free_column_refused(channel):
    with pytest.raises(RouteError, match="X, Y"):
        channel.route(crossed_pair(), [], crossings=False)


def test_cycle_with_free_column_outside_refused(channel):
    with pytest.raises(RouteError):
        channel.route(crossed_pair(), [], free=[6], crossings=False)


# LAYERS AND VIAS

def test_trunk_crossing_branch_goes_met1(channel):
    wires = [wire("A", n_strip("A", 0), n_strip("A", 4)),
             wire("B", n_strip("B", 2), p_strip("B", 6))]
    routing = channel.route(wires, [])

    # A sits on the n row with vias on its strips, so its trunk passes B's strip in slot 2 on met1
    for item in routing.wires:
        as_li1 = Wire(item.name, item.net, item.terminals, item.track, "li1")
        if crossings(channel, routing, as_li1):
            assert item.layer == "met1"
    by_net = {item.net: item for item in routing.wires}
    assert ("B", 2) in crossings(channel, routing, Wire("A", "A", by_net["A"].terminals, by_net["A"].track, "li1"))
    assert by_net["A"].layer == "met1"

    for item in routing.wires:
        expected = sorted(terminal.slot for terminal in item.terminals) if item.layer == "met1" else []
        assert sorted(terminal.slot for name, terminal, y in routing.vias if name == item.name) == expected
    assert problems(channel, routing) == []


def test_lone_trunk_stays_li1(channel):
    routing = channel.route([wire("A", n_strip("A", 0), n_strip("A", 4))], [])
    assert [item.layer for item in routing.wires] == ["li1"]
    assert routing.vias == []


def test_dogleg_crossing_goes_met1(channel):
    routing = channel.route(crossed_pair(), [], free=[2], crossings=False)
    net, column = routing.doglegs[0]
    other = next(item for item in routing.wires if item.net != net)
    assert (net, column) in crossings(channel, routing, other)
    assert other.layer == "met1"
    assert [(name, terminal.slot) for name, terminal, y in routing.vias] == [(other.name, 0), (other.name, 4)]


# LEFT-EDGE TRACKS

@pytest.mark.parametrize("first, second, shared", [
    ((0, 2), (4, 6), True), ((4, 6), (0, 2), True), ((0, 2), (3, 6), True),
    ((0, 4), (2, 6), False), ((0, 6), (2, 4), False), ((2, 6), (0, 4), False)])
def test_track_shared_only_by_disjoint_spans(channel, first, second, shared):
    wires = [wire("P", n_strip("P", first[0]), n_strip("P", first[1])),
             wire("Q", n_strip("Q", second[0]), n_strip("Q", second[1]))]
    routing = channel.route(wires, [])
    tracks = {item.net: item.track for item in routing.wires}
    assert (tracks["P"] == tracks["Q"]) == shared
    assert problems(channel, routing) == []


# ORDER OF THE WIRES

def mixed_row():
    """Contacts on even slots and gates on odd ones, with a supply strip at the end."""
    wires = [wire("X", n_strip("X", 0), p_strip("X", 2)),
             wire("Y", p_strip("Y", 0), p_strip("Y", 4)),
             wire("Z", n_strip("Z", 2), n_strip("Z", 4)),
             wire("A", gate("A", 1), gate("A", 5)),
             wire("B", gate("B", 3), n_strip("B", 6))]
    fixed = [Terminal("VPWR", 6, "p", 2.135, 2.72)]
    return wires, fixed


@pytest.mark.parametrize("order", ["given", "reversed", "by_span_end"])
def test_any_order_is_legal(channel, order):
    wires, fixed = mixed_row()
    if order == "reversed":
        wires.reverse()
    elif order == "by_span_end":
        wires.sort(key=lambda item: (-item.span[1], item.name))
    routing = channel.route(wires, fixed)
    assert problems(channel, routing) == []
    assert joined(routing) == joined(channel.route(mixed_row()[0], fixed))


def test_checker_sees_swapped_tracks(channel):
    wires, fixed = mixed_row()
    routing = channel.route(wires, fixed)
    by_net = {item.net: item for item in routing.wires}
    by_net["X"].track, by_net["Y"].track = by_net["Y"].track, by_net["X"].track
    assert "Y must lie above X in slot 0" in problems(channel, routing)


def test_split_gate_order(channel):
    # the p gate's pad must sit above the n gate's pad in a split column
    wires = [wire("GN", gate("GN", 1, ("n",)), n_strip("GN", 4)),
             wire("GP", gate("GP", 1, ("p",)), p_strip("GP", 4))]
    for ordered in (wires, wires[::-1]):
        routing = channel.route([Wire(item.name, item.net, list(item.terminals)) for item in ordered], [])
        tracks = {item.net: item.track for item in routing.wires}
        assert tracks["GP"] > tracks["GN"]
        assert problems(channel, routing) == []


# VIAS ON THE STRIPS

def test_strip_ends_in_via_over_its_row(channel):
    # Z's strip in slot 2 blocks li1 along the row, so A runs on met1 over the n row with vias on its strips
    wires = [wire("A", n_strip("A", 0), n_strip("A", 4))]
    fixed = [n_strip("Z", 2)]
    routing = channel.route(wires, fixed)
    trunk = routing.wires[0]
    assert trunk.layer == "met1"
    assert routing.tracks[trunk.track] == 0.495
    for name, terminal, y in routing.vias:
        assert y == 0.495
        assert channel.branch(terminal, y) == (terminal.low, terminal.high)
    assert problems(channel, routing) == []
