import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ubmorph.rules import RuleError, load_rules

PSDM_RULE = "licon.9"
NPC_RULE = "licon.15"
RULES = (PSDM_RULE, NPC_RULE)
OFF_GRID = 1e-6                   # in grid steps, far above the float noise of a GDS read


class KitRuleError(Exception):
    pass


@dataclass(frozen=True)
class PsdmFinding:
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
        return f"{where} is {self.distance:.3f} um from psdm, under {PSDM_RULE} {self.limit:.3f}"


@dataclass(frozen=True)
class NpcFinding:
    cell: str
    x: float                      # contact centre, um
    y: float
    cover: str                    # "none", "partial" or "short"
    nanometres: int               # least enclosure, rounded down; 0 unless cover is "short"
    limit: float

    @property
    def enclosure(self):
        return self.nanometres / 1000

    def line(self):
        where = f"{self.cell}: poly contact at ({um(self.x)}, {um(self.y)})"
        if self.cover == "none":
            return f"{where} has no npc over it, under {NPC_RULE} {self.limit:.3f}"
        if self.cover == "partial":
            return f"{where} reaches outside npc, under {NPC_RULE} {self.limit:.3f}"
        return f"{where} is enclosed by npc by {self.enclosure:.3f} um, under {NPC_RULE} {self.limit:.3f}"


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
            raise KitRuleError(f"{path}: {layer} vertex off the grid near step ({x:.3f}, {y:.3f})")
        points.append(rounded)
    return points


def twice_area(points):
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1])))


def touches(box, polygons):
    x0, y0, x1, y1 = box
    rectangle = gdstk.rectangle((x0, y0), (x1, y1))
    return any(piece.area() > 0 for piece in gdstk.boolean(rectangle, polygons, "and"))


def grown_outside(box, grow, polygons):
    x0, y0, x1, y1 = box
    rectangle = gdstk.rectangle((x0 - grow, y0 - grow), (x1 + grow, y1 + grow))
    return any(piece.area() > 0 for piece in gdstk.boolean(rectangle, polygons, "not"))


def box_gap(box, edge):
    x0, y0, x1, y1 = box
    (ex0, ey0), (ex1, ey1) = edge
    dx = max(0, min(ex0, ex1) - x1, x0 - max(ex0, ex1))
    dy = max(0, min(ey0, ey1) - y1, y0 - max(ey0, ey1))
    return dx * dx + dy * dy


def merged_layer(cell, rules, path, name, rule):
    """The union of one layer in grid steps, with its edges; refused when empty, off the grid or not Manhattan."""
    number, datatype = rules.layer(name)
    shapes = scaled(cell.get_polygons(layer=number, datatype=datatype), rules.grid)
    if not shapes:
        raise KitRuleError(f"{path}: cell {cell.name} has no {name} shape ({number}/{datatype}), "
                           f"so {rule} cannot be checked")

    merged = gdstk.boolean(shapes, [], "or")
    edges = []
    for polygon in merged:
        points = integer_points(polygon, path, name)
        for start, end in zip(points, points[1:] + points[:1]):
            if start[0] != end[0] and start[1] != end[1]:
                raise KitRuleError(f"{path}: cell {cell.name} has a {name} edge that is not Manhattan "
                                   f"near step {start}")
            edges.append((start, end))
    return merged, edges


def limit_steps(rules, rule):
    limit = rules.value(rule)
    if not rules.on_grid(limit):
        raise KitRuleError(f"{rules.path}: {rule} value {limit} is off the {rules.grid} um grid")
    return round(limit / rules.grid)


# POLY CONTACTS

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
            raise KitRuleError(f"{path}: {cell.name}: licon shape near step ({box[0]}, {box[1]}) "
                               "is not a rectangle")
        if not touches(box, layers["poly"]):
            continue
        if touches(box, layers["diff"]) or touches(box, layers["tap"]):
            continue
        licons.append(box)
    return licons


def centre(box, grid):
    return (box[0] + box[2]) * grid / 2, (box[1] + box[3]) * grid / 2


# LICON.9, POLY CONTACT TO PSDM

def psdm_findings(cell, boxes, rules, path):
    limit = limit_steps(rules, PSDM_RULE)
    merged, edges = merged_layer(cell, rules, path, "psdm", PSDM_RULE)
    nanometres_per_step = round(rules.grid * 1000)
    findings = []
    for box in boxes:
        overlaps = touches(box, merged)
        squared = 0 if overlaps else min(box_gap(box, edge) for edge in edges)
        if overlaps or squared < limit * limit:
            findings.append(PsdmFinding(
                cell.name, *centre(box, rules.grid),
                nanometres=math.isqrt(squared * nanometres_per_step ** 2),
                overlaps=overlaps,
                limit=rules.value(PSDM_RULE),
            ))
    return findings


# LICON.15, NPC ENCLOSURE OF POLY CONTACT

def npc_findings(cell, boxes, rules, path):
    limit = limit_steps(rules, NPC_RULE)
    if not boxes:
        return []
    merged, _ = merged_layer(cell, rules, path, "npc", NPC_RULE)
    nanometres_per_step = round(rules.grid * 1000)
    findings = []
    for box in boxes:
        if not grown_outside(box, limit, merged):
            continue

        # The least enclosure is the largest whole-step growth that npc still contains. Every
        # shape is Manhattan and on the grid by now, so the true value is a whole number of steps.
        enclosure = 0
        if not grown_outside(box, 0, merged):
            cover = "short"
            short = limit
            while short - enclosure > 1:
                middle = (enclosure + short) // 2
                if grown_outside(box, middle, merged):
                    short = middle
                else:
                    enclosure = middle
        elif touches(box, merged):
            cover = "partial"
        else:
            cover = "none"
        findings.append(NpcFinding(
            cell.name, *centre(box, rules.grid),
            cover=cover,
            nanometres=enclosure * nanometres_per_step,
            limit=rules.value(NPC_RULE),
        ))
    return findings


CHECKS = {PSDM_RULE: psdm_findings, NPC_RULE: npc_findings}


# ONE GDS FILE

def top_cells(path):
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such GDS file")
    # gdstk also prints its own complaint to stderr. The raised message is the one that names the file.
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise KitRuleError(f"{path}: not a readable GDS file ({error})")
    if not library.cells:
        raise KitRuleError(f"{path}: GDS file holds no cell")
    tops = library.top_level()
    if not tops:
        raise KitRuleError(f"{path}: GDS file has no top cell")
    return sorted(tops, key=lambda top: top.name)


def check_cells(tops, rule, rules, path):
    """The number of poly contacts and the findings of one rule over the top cells of one file."""
    count, findings = 0, []
    for cell in tops:
        boxes = contacts(cell, rules, path)
        found = CHECKS[rule](cell, boxes, rules, path)
        count += len(boxes)
        findings.extend(sorted(found, key=lambda finding: (finding.y, finding.x)))
    return count, findings


def check_gds(path, rule, rules=None):
    rules = rules or load_rules()
    return check_cells(top_cells(path), rule, rules, Path(path))


# COMMAND LINE

def counted(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def refuse_all(message):
    print(f"kitrules: {message}")
    for rule in RULES:
        print(f"{rule} FAIL: nothing checked")
    return 1


def main(paths, rules=None):
    paths = list(paths)
    if not paths:
        return refuse_all("no GDS file given")
    try:
        rules = rules or load_rules()
    except RuleError as error:
        return refuse_all(error)

    tally = {rule: {"contacts": 0, "findings": 0, "errors": 0} for rule in RULES}
    for path in paths:
        try:
            tops = top_cells(path)
        except KitRuleError as error:
            print(f"kitrules: {error}")
            for rule in RULES:
                tally[rule]["errors"] += 1
            continue

        for rule in RULES:
            try:
                count, found = check_cells(tops, rule, rules, Path(path))
            except (KitRuleError, RuleError) as error:
                print(f"kitrules: {error}")
                tally[rule]["errors"] += 1
                continue
            for finding in found:
                print(finding.line())
            tally[rule]["contacts"] += count
            tally[rule]["findings"] += len(found)

    status = 0
    for rule in RULES:
        counts = tally[rule]
        failed = counts["findings"] or counts["errors"]
        contacts_text = counted(counts["contacts"], "poly contact")
        if not failed and not counts["contacts"]:
            contacts_text += " (nothing to check)"
        print(f"{rule} {'FAIL' if failed else 'PASS'}: {counted(len(paths), 'GDS file')}, {contacts_text}, "
              f"{counted(counts['findings'], 'finding')}, {counted(counts['errors'], 'error')}")
        status = 1 if failed else status
    return status
