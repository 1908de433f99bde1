import math
from dataclasses import dataclass, field

import networkx as nx

LEFT = "LEFT"
RIGHT = "RIGHT"


class CompactionError(Exception):
    pass


@dataclass
class Shape:
    """A rectangle whose y extent is fixed and whose x edges are graph nodes."""
    name: str
    layer: str
    net: str | None
    y0: float
    y1: float
    span: tuple                      # (first, last) column the shape belongs to, for ordering
    pieces: list = field(default_factory=list)   # y ranges drawn inside the shape (contact stacks)
    x0: float = 0.0
    x1: float = 0.0

    @property
    def left(self):
        return self.name + ".l"

    @property
    def right(self):
        return self.name + ".r"


@dataclass
class Arc:
    tail: str
    head: str
    steps: int
    rule: str
    about: str


def diagonal_steps(distance, dy):
    """Least whole x offset n, in grid steps, with n^2 + dy^2 >= distance^2."""
    if dy >= distance:
        return 0
    need = distance * distance - dy * dy
    n = math.isqrt(need)
    return n if n * n == need else n + 1


class Graph:
    """One x-constraint graph per cell, in whole grid steps.

    An arc tail -> head of n steps means x(head) >= x(tail) + n.
    """

    def __init__(self, grid):
        self.grid = grid
        self.shapes = {}
        self.arcs = []

    def add(self, shape):
        if shape.name in self.shapes:
            raise CompactionError(f"shape {shape.name} added twice")
        self.shapes[shape.name] = shape
        return shape

    def arc(self, tail, head, steps, rule, about=""):
        if not isinstance(steps, int) or isinstance(steps, bool):
            raise CompactionError(f"{rule} {about}: {steps!r} is not a whole number of grid steps")
        self.arcs.append(Arc(tail, head, steps, rule, about))

    def tie(self, first, second, offset, rule, about=""):
        self.arc(first, second, offset, rule, about)
        self.arc(second, first, -offset, rule, about)

    def width(self, shape, size, rule, exact=False):
        if exact:
            self.tie(shape.left, shape.right, size, rule, f"{shape.name} size")
        else:
            self.arc(shape.left, shape.right, size, rule, f"{shape.name} width")

    def enclose(self, outer, inner, margin, rule):
        self.arc(outer.left, inner.left, margin, rule, f"{outer.name} encloses {inner.name}")
        self.arc(inner.right, outer.right, margin, rule, f"{outer.name} encloses {inner.name}")

    def space(self, first, second, steps, rule):
        self.arc(first.right, second.left, steps, rule, f"{first.name} to {second.name}")

    def um(self, steps):
        return round(steps * self.grid, 4)

    def network(self, without=()):
        """The arcs as a networkx graph of negated steps, leaving out the shapes named in without."""
        left_out = {name + end for name in without for end in (".l", ".r")}
        graph = nx.DiGraph()
        graph.add_node(LEFT)
        graph.add_node(RIGHT)
        for shape in self.shapes.values():
            if shape.name in without:
                continue
            graph.add_edge(LEFT, shape.left, weight=0, rule="boundary", about="")
            graph.add_edge(shape.right, RIGHT, weight=0, rule="boundary", about="")
        for arc in self.arcs:
            if arc.tail in left_out or arc.head in left_out:
                continue
            old = graph.get_edge_data(arc.tail, arc.head)
            if old is None or -old["weight"] < arc.steps:
                graph.add_edge(arc.tail, arc.head, weight=-arc.steps, rule=arc.rule, about=arc.about)
        return graph

    def positions_without(self, names):
        """Every node's x in um as the graph would place it without the named shapes; shapes keep theirs."""
        distances = nx.single_source_bellman_ford_path_length(self.network(set(names)), LEFT)
        return {node: self.um(-value) for node, value in distances.items()}

    def width_without(self, names):
        return self.positions_without(names)[RIGHT]

    def solve(self):
        graph = self.network()

        # longest path as shortest path over negated steps; a positive cycle is a set of rules that cannot all hold
        try:
            predecessors, distances = nx.bellman_ford_predecessor_and_distance(graph, LEFT)
        except nx.NetworkXUnbounded:
            cycle = nx.find_negative_cycle(graph, LEFT)
            steps = []
            for tail, head in zip(cycle, cycle[1:]):
                data = graph.get_edge_data(tail, head)
                steps.append(f"{data['rule']} {self.um(-data['weight']):+.3f} {data['about'] or tail + ' -> ' + head}")
            raise CompactionError("the rules cannot all hold, around this cycle: " + "; ".join(steps))

        self.position = {node: -value for node, value in distances.items()}
        for shape in self.shapes.values():
            shape.x0 = self.um(self.position[shape.left])
            shape.x1 = self.um(self.position[shape.right])
        self.width_steps = self.position[RIGHT]
        self.width_um = self.um(self.width_steps)
        self.critical = self._trace(graph, predecessors)
        return self.width_um

    def _trace(self, graph, predecessors):
        chain = []
        node = RIGHT
        seen = set()
        while node != LEFT and node not in seen:
            seen.add(node)
            before = predecessors[node][0]
            data = graph.get_edge_data(before, node)
            chain.append((before, node, -data["weight"], data["rule"], data["about"]))
            node = before
        chain.reverse()
        return chain

    def explain(self):
        lines = []
        for tail, head, steps, rule, about in self.critical:
            if steps == 0 and rule == "boundary":
                continue
            lines.append(f"{rule:12s} {self.um(steps):+.3f}  {about or tail + ' -> ' + head}")
        return lines


def round_up(width, site):
    return round(math.ceil(round(width / site, 6)) * site, 4)
