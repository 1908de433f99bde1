import pytest

from ubmorph.layout.compact import LEFT, RIGHT, CompactionError, Graph, Shape, diagonal_steps, round_up

GRID = 0.005


def steps(um):
    return round(um / GRID)


def shape(graph, name, layer, span):
    return graph.add(Shape(name, layer, None, 0.0, 1.0, (span, span)))


def contact_chain(graph):
    """licon, gate poly and licon across one gate, 0.59 um in all."""
    first = shape(graph, "licon_a", "licon", 0)
    gate = shape(graph, "poly_b", "poly", 1)
    second = shape(graph, "licon_c", "licon", 2)
    graph.width(first, steps(0.17), "licon.1", exact=True)
    graph.width(gate, steps(0.15), "poly.1a", exact=True)
    graph.width(second, steps(0.17), "licon.1", exact=True)
    graph.space(first, gate, steps(0.05), "licon.11a")
    graph.space(gate, second, steps(0.05), "licon.11a")
    return first, gate, second


def met1_chain(graph):
    """met1, a via pad and met1 again, 0.85 um in all."""
    first = shape(graph, "m1_a", "met1", 0)
    pad = shape(graph, "m1pad_b", "met1", 1)
    via = shape(graph, "mcon_b", "mcon", 1)
    last = shape(graph, "m1_c", "met1", 2)
    graph.width(first, steps(0.14), "m1.1")
    graph.width(via, steps(0.17), "ct.1", exact=True)
    graph.enclose(pad, via, steps(0.06), "m1.5")
    graph.width(last, steps(0.14), "m1.1")
    graph.space(first, pad, steps(0.14), "m1.2")
    graph.space(pad, last, steps(0.14), "m1.2")
    return first, pad, via, last


def violations(graph):
    """Arcs that the shapes' current x edges break."""
    position = {LEFT: 0.0, RIGHT: graph.width_um}
    for item in graph.shapes.values():
        position[item.left] = item.x0
        position[item.right] = item.x1
    return [arc for arc in graph.arcs if position[arc.head] < position[arc.tail] + arc.steps * GRID - 1e-9]


# WIDTH OF A CHAIN

def test_chain_width():
    graph = Graph(GRID)
    first, gate, second = contact_chain(graph)
    assert graph.solve() == 0.59
    assert (first.x0, first.x1) == (0.0, 0.17)
    assert (gate.x0, gate.x1) == (0.22, 0.37)
    assert (second.x0, second.x1) == (0.42, 0.59)
    assert violations(graph) == []


def test_fractional_distance_refused():
    graph = Graph(GRID)
    first = shape(graph, "licon_a", "licon", 0)
    with pytest.raises(CompactionError, match="not a whole number of grid steps"):
        graph.width(first, 0.172 / GRID, "licon.1", exact=True)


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
    graph.tie(first.left, second.left, steps(0.34), "licon.2", "contacts on pitch")
    graph.tie(first.left, second.left, steps(0.39), "licon.11a", "contacts around a gate")
    with pytest.raises(CompactionError) as caught:
        graph.solve()
    message = str(caught.value)
    assert "cannot all hold" in message
    assert "licon.2" in message
    assert "licon.11a" in message


def test_pitch_against_chain_refused():
    graph = Graph(GRID)
    first, gate, second = contact_chain(graph)
    graph.tie(first.left, second.left, steps(0.40), "licon.2", "contacts on pitch")
    with pytest.raises(CompactionError) as caught:
        graph.solve()
    message = str(caught.value)
    for rule in ("licon.2", "licon.11a", "poly.1a", "licon.1"):
        assert rule in message


def test_zero_sum_cycle_builds():
    # a pitch tie that equals the chain exactly closes a cycle whose rules sum to zero
    graph = Graph(GRID)
    first, gate, second = contact_chain(graph)
    graph.tie(first.left, second.left, steps(0.42), "licon.2", "contacts on pitch")
    assert graph.solve() == 0.59
    assert second.x0 == 0.42


def test_contradictory_strip_refused():
    graph = Graph(GRID)
    contact = shape(graph, "licon_a", "licon", 0)
    strip = shape(graph, "li_a", "li1", 0)
    graph.width(contact, steps(0.17), "licon.1", exact=True)
    graph.width(strip, steps(0.20), "li.1", exact=True)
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


# DIAGONAL SPACING

@pytest.mark.parametrize("distance, dy, expected", [
    (0.21, 0.15, 30),             # poly.2 over a 0.15 um step: 0.145 would be 0.2086 diagonally
    (0.14, 0.11, 18),             # m1.2: a ceil of 0.14 / 0.005 in floats gives 29, not 28
    (0.17, 0.17, 0),
    (0.17, 0.20, 0),
    (0.17, 0.0, 34),
    (0.11, 0.105, 7),             # licon.9 past a step of one grid step under the rule
])
def test_diagonal_steps(distance, dy, expected):
    n = diagonal_steps(steps(distance), steps(dy))
    assert n == expected
    assert n * n + steps(dy) ** 2 >= steps(distance) ** 2
    if n:
        assert (n - 1) ** 2 + steps(dy) ** 2 < steps(distance) ** 2


# SITE ROUNDING

@pytest.mark.parametrize("width, expected", [(0.59, 0.92), (0.92, 0.92), (0.46, 0.46), (0.465, 0.92)])
def test_round_up(width, expected):
    assert round_up(width, 0.46) == expected
