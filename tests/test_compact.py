import pytest

from ubmorph.layout.compact import LEFT, RIGHT, CompactionError, Graph, Shape, round_up

GRID = 0.005


def shape(graph, name, layer, span):
    return graph.add(Shape(name, layer, None, 0.0, 1.0, (span, span)))


def contact_chain(graph):
    """licon, gate poly and licon across one gate, 0.59 um in all."""
    first = shape(graph, "licon_a", "licon", 0)
    gate = shape(graph, "poly_b", "poly", 1)
    second = shape(graph, "licon_c", "licon", 2)
    graph.width(first, 0.17, "licon.1", exact=True)
    graph.width(gate, 0.15, "poly.1a", exact=True)
    graph.width(second, 0.17, "licon.1", exact=True)
    graph.space(first, gate, 0.05, "licon.11a")
    graph.space(gate, second, 0.05, "licon.11a")
    return first, gate, second


def met1_chain(graph):
    """met1, a via pad and met1 again, 0.85 um in all."""
    first = shape(graph, "m1_a", "met1", 0)
    pad = shape(graph, "m1pad_b", "met1", 1)
    via = shape(graph, "mcon_b", "mcon", 1)
    last = shape(graph, "m1_c", "met1", 2)
    graph.width(first, 0.14, "m1.1")
    graph.width(via, 0.17, "ct.1", exact=True)
    graph.enclose(pad, via, 0.06, "m1.5")
    graph.width(last, 0.14, "m1.1")
    graph.space(first, pad, 0.14, "m1.2")
    graph.space(pad, last, 0.14, "m1.2")
    return first, pad, via, last


def violations(graph):
    """Arcs that the shapes' current x edges break."""
    position = {LEFT: 0.0, RIGHT: graph.width_um}
    for item in graph.shapes.values():
        position[item.left] = item.x0
        position[item.right] = item.x1
    return [arc for arc in graph.arcs if position[arc.head] < position[arc.tail] + arc.distance - 1e-9]


# WIDTH OF A CHAIN

def test_chain_width():
    graph = Graph(GRID)
    first, gate, second = contact_chain(graph)
    assert graph.solve() == 0.59
    assert (first.x0, first.x1) == (0.0, 0.17)
    assert (gate.x0, gate.x1) == (0.22, 0.37)
    assert (second.x0, second.x1) == (0.42, 0.59)
    assert violations(graph) == []


def test_off_grid_distance_refused():
    graph = Graph(GRID)
    first = shape(graph, "licon_a", "licon", 0)
    graph.width(first, 0.172, "licon.1", exact=True)
    with pytest.raises(CompactionError, match="off the 0.005 um grid"):
        graph.solve()


# VIOLATIONS

def test_one_step_short_is_caught():
    graph = Graph(GRID)
    first, gate, second = contact_chain(graph)
    graph.solve()

    # whole contact moves, so only its spacing to the gate can break
    second.x0 = round(second.x0 - GRID, 4)
    second.x1 = round(second.x1 - GRID, 4)
    assert round(second.x0 - gate.x1, 4) == 0.045

    broken = violations(graph)
    assert [(arc.rule, arc.tail, arc.head) for arc in broken] == [("licon.11a", gate.right, second.left)]


def test_contradictory_ties_refused():
    graph = Graph(GRID)
    first = shape(graph, "licon_a", "licon", 0)
    second = shape(graph, "licon_b", "licon", 1)
    graph.tie(first.left, second.left, 0.34, "licon.2", "contacts on pitch")
    graph.tie(first.left, second.left, 0.39, "licon.11a", "contacts around a gate")
    with pytest.raises(CompactionError) as caught:
        graph.solve()
    message = str(caught.value)
    assert "cannot all hold" in message
    assert "licon.2" in message
    assert "licon.11a" in message


@pytest.mark.xfail(strict=True, reason="Graph.solve reports the cycle from nx.find_negative_cycle, which can "
                   "be a zero-weight loop of one tie's own two arcs (here licon.2 -0.400; licon.2 +0.400) "
                   "instead of the positive cycle, so the message leaves out the rules that conflict")
def test_pitch_against_chain_refused():
    graph = Graph(GRID)
    first, gate, second = contact_chain(graph)
    graph.tie(first.left, second.left, 0.40, "licon.2", "contacts on pitch")
    with pytest.raises(CompactionError) as caught:
        graph.solve()
    message = str(caught.value)
    for rule in ("licon.2", "licon.11a", "poly.1a", "licon.1"):
        assert rule in message


def test_contradictory_strip_refused():
    graph = Graph(GRID)
    contact = shape(graph, "licon_a", "licon", 0)
    strip = shape(graph, "li_a", "li1", 0)
    graph.width(contact, 0.17, "licon.1", exact=True)
    graph.width(strip, 0.20, "li.1", exact=True)
    graph.tie(contact.left, strip.left, 0, "li.5", "strip on contacts")
    graph.tie(contact.right, strip.right, 0, "li.5", "strip on contacts")
    with pytest.raises(CompactionError) as caught:
        graph.solve()
    message = str(caught.value)
    for rule in ("li.1", "li.5", "licon.1"):
        assert rule in message


# CRITICAL PATH

def test_critical_path_names_rules():
    graph = Graph(GRID)
    contact_chain(graph)
    graph.solve()
    text = "\n".join(graph.explain())
    assert "licon.11a" in text
    assert "poly.1a" in text
    assert "boundary" not in text


@pytest.mark.parametrize("order", [(contact_chain, met1_chain), (met1_chain, contact_chain)],
                         ids=["contacts_first", "met1_first"])
def test_longer_chain_sets_width(order):
    graph = Graph(GRID)
    for chain in order:
        chain(graph)
    assert graph.solve() == 0.85

    text = "\n".join(graph.explain())
    for rule in ("m1.1", "m1.2", "m1.5", "ct.1"):
        assert rule in text
    for rule in ("licon.11a", "poly.1a"):
        assert rule not in text


# SITE ROUNDING

@pytest.mark.parametrize("width, expected", [(0.59, 0.92), (0.92, 0.92), (0.46, 0.46), (0.465, 0.92)])
def test_round_up(width, expected):
    assert round_up(width, 0.46) == expected
