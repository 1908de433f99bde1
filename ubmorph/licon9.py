import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ubmorph.rules import RuleError, load_rules

RULE = "licon.9"
OFF_GRID = 1e-6                   # in grid steps, far above the float noise of a GDS read


class Licon9Error(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    cell: str
    x: float                      # contact centre, um
    y: float
    nanometres: int               # distance to psdm, rounded down
    overlaps: bool
    limit: float

    @property
    def distance(self):
        return self.nanometres / 1000

    def line(self):
        where = f"{self.cell}: poly contact at ({um(self.x)}, {um(self.y)})"
        if self.overlaps:
            return f"{where} overlaps psdm"
        return f"{where} is {self.distance:.3f} um from psdm, under {RULE} {self.limit:.3f}"


def um(value):
    text = f"{value:.4f}"
    return text[:-1] if text.endswith("0") else text


# GEOMETRY IN GRID STEPS

def scaled(polygons, grid):
    return [gdstk.Polygon(polygon.points / grid) for polygon in polygons]


def integer_points(polygon, path, layer):
    points = []
    for x, y in polygon.points:
        rounded = (round(x), round(y))
        if abs(x - rounded[0]) > OFF_GRID or abs(y - rounded[1]) > OFF_GRID:
            raise Licon9Error(f"{path}: {layer} vertex off the grid near step ({x:.3f}, {y:.3f})")
        points.append(rounded)
    return points


def twice_area(points):
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1])))


def touches(box, polygons):
    x0, y0, x1, y1 = box
    rectangle = gdstk.rectangle((x0, y0), (x1, y1))
    return any(piece.area() > 0 for piece in gdstk.boolean(rectangle, polygons, "and"))


def box_gap(box, edge):
    x0, y0, x1, y1 = box
    (ex0, ey0), (ex1, ey1) = edge
    dx = max(0, min(ex0, ex1) - x1, x0 - max(ex0, ex1))
    dy = max(0, min(ey0, ey1) - y1, y0 - max(ey0, ey1))
    return dx * dx + dy * dy


# ONE TOP CELL

def contacts(cell, rules, path):
    licons, layers = [], {}
    for name in ("licon", "poly", "diff", "tap"):
        number, datatype = rules.layer(name)
        layers[name] = scaled(cell.get_polygons(layer=number, datatype=datatype), rules.grid)

    for polygon in layers["licon"]:
        points = integer_points(polygon, path, "licon")
        xs = [x for x, _ in points]
        ys = [y for _, y in points]
        box = (min(xs), min(ys), max(xs), max(ys))
        if twice_area(points) != 2 * (box[2] - box[0]) * (box[3] - box[1]):
            raise Licon9Error(f"{path}: {cell.name}: licon shape near step ({box[0]}, {box[1]}) "
                              "is not a rectangle")
        if not touches(box, layers["poly"]):
            continue
        if touches(box, layers["diff"]) or touches(box, layers["tap"]):
            continue
        licons.append(box)
    return licons


def psdm_edges(cell, rules, path):
    number, datatype = rules.layer("psdm")
    shapes = scaled(cell.get_polygons(layer=number, datatype=datatype), rules.grid)
    if not shapes:
        raise Licon9Error(f"{path}: cell {cell.name} has no psdm shape ({number}/{datatype}), "
                          f"so {RULE} cannot be checked")

    merged = gdstk.boolean(shapes, [], "or")
    edges = []
    for polygon in merged:
        points = integer_points(polygon, path, "psdm")
        for start, end in zip(points, points[1:] + points[:1]):
            if start[0] != end[0] and start[1] != end[1]:
                raise Licon9Error(f"{path}: cell {cell.name} has a psdm edge that is not Manhattan "
                                  f"near step {start}")
            edges.append((start, end))
    return merged, edges


def check_cell(cell, rules, path, limit_steps):
    merged, edges = psdm_edges(cell, rules, path)
    nanometres_per_step = round(rules.grid * 1000)
    findings = []
    for box in contacts(cell, rules, path):
        overlaps = touches(box, merged)
        squared = 0 if overlaps else min(box_gap(box, edge) for edge in edges)
        if overlaps or squared < limit_steps * limit_steps:
            findings.append(Finding(
                cell=cell.name,
                x=(box[0] + box[2]) * rules.grid / 2,
                y=(box[1] + box[3]) * rules.grid / 2,
                nanometres=math.isqrt(squared * nanometres_per_step ** 2),
                overlaps=overlaps,
                limit=rules.value(RULE),
            ))
    return findings


# ONE GDS FILE

def check_gds(path, rules=None):
    rules = rules or load_rules()
    path = Path(path)
    limit = rules.value(RULE)
    if not rules.on_grid(limit):
        raise Licon9Error(f"{rules.path}: {RULE} value {limit} is off the {rules.grid} um grid")
    limit_steps = round(limit / rules.grid)

    if not path.is_file():
        raise Licon9Error(f"{path}: no such GDS file")
    # gdstk also prints its own complaint to stderr. The raised message is the one that names the file.
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise Licon9Error(f"{path}: not a readable GDS file ({error})")
    if not library.cells:
        raise Licon9Error(f"{path}: GDS file holds no cell")
    tops = library.top_level()
    if not tops:
        raise Licon9Error(f"{path}: GDS file has no top cell")

    findings = []
    for cell in sorted(tops, key=lambda top: top.name):
        found = check_cell(cell, rules, path, limit_steps)
        findings.extend(sorted(found, key=lambda finding: (finding.y, finding.x)))
    return findings


# COMMAND LINE

def counted(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def main(paths, rules=None):
    paths = list(paths)
    if not paths:
        print("licon9: no GDS file given")
        print(f"{RULE} FAIL: nothing checked")
        return 1

    try:
        rules = rules or load_rules()
    except RuleError as error:
        print(f"licon9: {error}")
        print(f"{RULE} FAIL: nothing checked")
        return 1

    findings = errors = 0
    for path in paths:
        try:
            found = check_gds(path, rules)
        except (Licon9Error, RuleError) as error:
            print(f"licon9: {error}")
            errors += 1
            continue
        for finding in found:
            print(finding.line())
        findings += len(found)

    verdict = "FAIL" if findings or errors else "PASS"
    print(f"{RULE} {verdict}: {counted(len(paths), 'GDS file')}, {counted(findings, 'finding')}, "
          f"{counted(errors, 'error')}")
    return 1 if verdict == "FAIL" else 0
