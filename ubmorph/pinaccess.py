import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130A"
KIT_LIBRARY = "sky130_fd_sc_hd"
TECH_LEF = f"libs.ref/{KIT_LIBRARY}/techlef/{KIT_LIBRARY}__nom.tlef"
CELL_LEF = f"libs.ref/{KIT_LIBRARY}/lef/{KIT_LIBRARY}.lef"
TRACKS = f"libs.tech/openlane/{KIT_LIBRARY}/tracks.info"
ROW_SITE = "unithd"
BUFFER = f"{KIT_LIBRARY}__buf_1"
SIGNAL_LAYERS = "met1-met5"       # set_routing_layers -signal, as the kit's flows set it
# A row this small settles within a few detailed-route iterations; the kit flows' 64 would let a
# cell that cannot be routed take half a minute per orientation.
ROUTE_ITERATIONS = 20
LEAST_POINTS = 2
MARGIN_SITES = 4                  # empty sites at each end of the rows
ORIENTATIONS = ("N", "FN", "FS", "S")
FLIPPED = {"N": "FN", "FS": "S"}
SKIPPED_CLASSES = {"WELLTAP", "SPACER"}
SIGNAL_USES = {"SIGNAL", "CLOCK", "ANALOG"}
NO_POINT = "DRT-0073"
NO_PATTERN = "DRT-0085"
PREFIX = "pinaccess:"


class PinAccessError(Exception):
    pass


def nm(value, where):
    """A length in um as whole nanometres, refused off the 1 nm grid."""
    scaled = value * 1000
    if abs(scaled - round(scaled)) > 1e-6:
        raise PinAccessError(f"{where}: {value} um is not a whole number of nanometres")
    return round(scaled)


def um(value):
    return f"{value / 1000:.3f}"


# LEF READING

@dataclass
class Pin:
    name: str
    direction: str = "INPUT"
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)      # (layer, x0, y0, x1, y1) in nm

    @property
    def signal(self):
        return self.use in SIGNAL_USES

    @property
    def driven(self):
        return self.direction == "INPUT"

    def box(self):
        return (min(shape[1] for shape in self.shapes), min(shape[2] for shape in self.shapes),
                max(shape[3] for shape in self.shapes), max(shape[4] for shape in self.shapes))


@dataclass
class Macro:
    name: str
    path: Path
    kind: tuple = ()
    width: int = 0                                  # nm
    height: int = 0
    site: str = ""
    symmetry: tuple = ()
    pins: dict = field(default_factory=dict)

    @property
    def signal_pins(self):
        return [pin for pin in self.pins.values() if pin.signal]

    @property
    def logic(self):
        return (self.kind[:1] == ("CORE",) and not SKIPPED_CLASSES & set(self.kind[1:])
                and bool(self.signal_pins))


@dataclass
class Library:
    path: Path
    sites: dict = field(default_factory=dict)       # name: (width, height) in nm
    macros: dict = field(default_factory=dict)


TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+')
TOP_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NOWIREEXTENSIONATPIN", "NAMESCASESENSITIVE",
                  "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE", "FIXEDMASK"}
TOP_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS"}
SITE_STATEMENTS = {"CLASS", "SYMMETRY", "ROWPATTERN", "SIZE"}
MACRO_STATEMENTS = {"CLASS", "FIXEDMASK", "FOREIGN", "ORIGIN", "EEQ", "SIZE", "SYMMETRY", "SITE",
                    "SOURCE", "PROPERTY"}
PIN_STATEMENTS = {"TAPERRULE", "DIRECTION", "USE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY",
                  "SHAPE", "MUSTJOIN", "PROPERTY", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
                  "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA",
                  "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR"}
SHAPE_STATEMENTS = {"LAYER", "RECT", "POLYGON", "PATH", "VIA", "WIDTH", "CLASS"}
KEYWORDS = {"END", "MACRO", "PIN", "PORT", "OBS", "SITE", "LAYER", "RECT", "POLYGON", "SIZE", "CLASS",
            "DIRECTION", "USE"}


class LefReader:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except FileNotFoundError:
            raise PinAccessError(f"{self.path}: no such LEF file")
        except (OSError, UnicodeDecodeError) as error:
            raise PinAccessError(f"{self.path}: not a readable LEF file ({error})")
        self.tokens = [(match.group(), number)
                       for number, line in enumerate(text.splitlines(), 1)
                       for match in TOKEN.finditer(line) if not match.group().startswith("#")]
        self.index = 0

    def fail(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][1] if self.tokens else 0
        raise PinAccessError(f"{self.path}:{line}: {message}")

    def done(self):
        return self.index >= len(self.tokens)

    def peek(self, ahead=0):
        if self.index + ahead >= len(self.tokens):
            self.fail("the file ends inside a block")
        return self.tokens[self.index + ahead][0]

    def take(self):
        word = self.peek()
        self.index += 1
        return word

    def statement(self, allowed):
        words = [self.take()]
        if words[0] not in allowed:
            self.fail(f"unexpected {words[0]}")
        while self.peek() != ";":
            word = self.take()
            if word in KEYWORDS:
                self.fail(f"{word} inside a {words[0]} statement (a missing semicolon?)")
            words.append(word)
        self.take()
        return words

    def end(self, name=None):
        if self.take() != "END":
            self.fail("END expected")
        if name is not None and self.take() != name:
            self.fail(f"END {name} expected")

    def numbers(self, words, where):
        try:
            return [nm(float(word), where) for word in words]
        except ValueError:
            self.fail(f"numbers expected in {' '.join(words)}")

    def size(self, words, where):
        if len(words) != 4 or words[2] != "BY":
            self.fail("SIZE width BY height expected")
        width, height = self.numbers([words[1], words[3]], where)
        if width <= 0 or height <= 0:
            self.fail(f"{where}: SIZE must be positive")
        return width, height

    def read(self):
        library = Library(self.path)
        while not self.done():
            word = self.peek()
            if word == "MACRO":
                macro = self.macro()
                if macro.name in library.macros:
                    self.fail(f"macro {macro.name} defined twice")
                library.macros[macro.name] = macro
            elif word == "SITE":
                name, size = self.site()
                library.sites[name] = size
            elif word in TOP_BLOCKS:
                self.take()
                while not (self.peek() == "END" and self.peek(1) == word):
                    self.take()
                self.end(word)
            elif word == "END":
                self.end("LIBRARY")
                if not self.done():
                    self.fail("text after END LIBRARY")
            else:
                self.statement(TOP_STATEMENTS)
        if not library.macros and not library.sites:
            raise PinAccessError(f"{self.path}: no MACRO and no SITE in the file")
        return library

    def site(self):
        self.take()
        name = self.take()
        size = None
        while self.peek() != "END":
            words = self.statement(SITE_STATEMENTS)
            if words[0] == "SIZE":
                size = self.size(words, f"site {name}")
        self.end(name)
        if size is None:
            self.fail(f"site {name} has no SIZE")
        return name, size

    def macro(self):
        self.take()
        macro = Macro(self.take(), self.path)
        origin = (0, 0)
        while self.peek() != "END":
            if self.peek() == "PIN":
                pin = self.pin(macro.name)
                if pin.name in macro.pins:
                    self.fail(f"pin {pin.name} of {macro.name} defined twice")
                macro.pins[pin.name] = pin
                continue
            if self.peek() == "OBS":
                self.take()
                self.shapes(f"{macro.name} OBS")
                self.end()
                continue
            words = self.statement(MACRO_STATEMENTS)
            if words[0] == "CLASS":
                macro.kind = tuple(words[1:])
            elif words[0] == "SIZE":
                macro.width, macro.height = self.size(words, macro.name)
            elif words[0] == "ORIGIN":
                if len(words) != 3:
                    self.fail("ORIGIN x y expected")
                origin = tuple(self.numbers(words[1:], macro.name))
            elif words[0] == "SITE":
                if len(words) != 2:
                    self.fail("SITE name expected")
                macro.site = words[1]
            elif words[0] == "SYMMETRY":
                macro.symmetry = tuple(words[1:])
        self.end(macro.name)
        if not macro.kind:
            self.fail(f"macro {macro.name} has no CLASS")
        if not macro.width:
            self.fail(f"macro {macro.name} has no SIZE")
        for pin in macro.pins.values():
            pin.shapes = [(layer, x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
                          for layer, x0, y0, x1, y1 in pin.shapes]
        return macro

    def pin(self, macro):
        self.take()
        pin = Pin(self.take())
        ports = 0
        while self.peek() != "END":
            if self.peek() == "PORT":
                self.take()
                pin.shapes += self.shapes(f"{macro} pin {pin.name}")
                self.end()
                ports += 1
                continue
            words = self.statement(PIN_STATEMENTS)
            if words[0] in ("DIRECTION", "USE"):
                if len(words) < 2:
                    self.fail(f"{words[0]} without a value")
                setattr(pin, words[0].lower(), words[1])
        self.end(pin.name)
        if not ports:
            self.fail(f"pin {pin.name} of {macro} has no PORT")
        if pin.signal and not pin.shapes:
            self.fail(f"pin {pin.name} of {macro} has no RECT or POLYGON")
        return pin

    def shapes(self, owner):
        shapes, layer = [], None
        while self.peek() != "END":
            words = self.statement(SHAPE_STATEMENTS)
            if words[0] == "LAYER":
                if len(words) < 2:
                    self.fail("LAYER name expected")
                layer = words[1]
                continue
            if words[0] not in ("RECT", "POLYGON"):
                continue
            if layer is None:
                self.fail(f"{words[0]} before any LAYER in {owner}")
            values = words[3:] if words[1:2] == ["MASK"] else words[1:]
            numbers = self.numbers(values, owner)
            if words[0] == "RECT" and len(numbers) != 4:
                self.fail(f"RECT needs 4 numbers, found {len(numbers)} in {owner}")
            if words[0] == "POLYGON" and (len(numbers) < 6 or len(numbers) % 2):
                self.fail(f"POLYGON needs at least 3 points in {owner}")
            xs, ys = numbers[0::2], numbers[1::2]
            shapes.append((layer, min(xs), min(ys), max(xs), max(ys)))
        return shapes


def read_lef(path):
    return LefReader(path).read()


# KIT FILES

@dataclass
class Kit:
    tech: Path
    cells: Path
    tracks: list                  # (layer, x offset, x pitch, y offset, y pitch) in um
    sites: dict                   # name: (width, height) in nm
    macros: set
    buffer: Macro


def kit_paths(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise PinAccessError("PDK_ROOT is not set, so the kit's LEF files cannot be found")
    base = Path(root).resolve() / KIT
    paths = base / TECH_LEF, base / CELL_LEF, base / TRACKS
    for path in paths:
        if not path.is_file():
            raise PinAccessError(f"{path}: no such kit file")
    return paths


def read_tracks(path):
    """tracks.info as one make_tracks row per layer; every line must parse."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 4 or words[1] not in ("X", "Y"):
                raise ValueError
            offset, pitch = float(words[2]), float(words[3])
        except ValueError:
            raise PinAccessError(f"{path}:{number}: unparsed line {line.strip()!r}")
        if pitch <= 0 or offset < 0:
            raise PinAccessError(f"{path}:{number}: a negative offset or a pitch that is not positive")
        if (words[0], words[1]) in found:
            raise PinAccessError(f"{path}:{number}: {words[0]} {words[1]} given twice")
        found[(words[0], words[1])] = (offset, pitch)
    if not found:
        raise PinAccessError(f"{path}: no track in the file")
    tracks = []
    for layer in dict.fromkeys(layer for layer, _ in found):
        if (layer, "X") not in found or (layer, "Y") not in found:
            raise PinAccessError(f"{path}: {layer} lacks its X or Y tracks")
        tracks.append((layer, *found[(layer, "X")], *found[(layer, "Y")]))
    return tracks


def tech_sites(path):
    sites = {}
    for match in re.finditer(r"^SITE\s+(\S+)\s*$(.*?)^END\s+\1\s*$", Path(path).read_text(), re.M | re.S):
        size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2))
        if not size:
            raise PinAccessError(f"{path}: site {match.group(1)} has no SIZE")
        sites[match.group(1)] = (nm(float(size.group(1)), path), nm(float(size.group(2)), path))
    if ROW_SITE not in sites:
        raise PinAccessError(f"{path}: no SITE {ROW_SITE}")
    return sites


def load_kit(pdk_root=None):
    tech, cells, tracks = kit_paths(pdk_root)
    library = read_lef(cells)
    buffer = library.macros.get(BUFFER)
    if buffer is None:
        raise PinAccessError(f"{cells}: no macro {BUFFER}")
    for name in ("A", "X", "VGND"):
        if name not in buffer.pins or not buffer.pins[name].shapes:
            raise PinAccessError(f"{cells}: {BUFFER} has no pin {name}")
    return Kit(tech, cells, read_tracks(tracks), tech_sites(tech), set(library.macros), buffer)


# OUR CELLS

@dataclass
class Candidate:
    macro: Macro
    rows: int                     # unithd rows the cell spans


def candidates(paths, kit):
    """Our logic cells, the LEF files that define sites, and a line for each cell skipped."""
    libraries = [read_lef(path) for path in dict.fromkeys(Path(path).resolve() for path in paths)]
    sites = dict(kit.sites)
    for library in libraries:
        sites.update(library.sites)
    site_files = [library.path for library in libraries if library.sites]
    width, height = kit.sites[ROW_SITE]

    found, skipped, seen = [], [], {}
    for library in libraries:
        for macro in library.macros.values():
            where = f"{macro.path}: {macro.name}"
            if macro.name in seen:
                raise PinAccessError(f"{where}: also defined in {seen[macro.name]}")
            if macro.name in kit.macros:
                raise PinAccessError(f"{where}: a kit cell of the same name exists")
            seen[macro.name] = macro.path
            if not macro.logic:
                reason = f"CLASS {' '.join(macro.kind)}" + ("" if macro.signal_pins else ", no signal pin")
                skipped.append(f"{macro.name}: skipped, {reason}")
                continue

            if macro.site not in sites:
                raise PinAccessError(f"{where}: site {macro.site or '(none)'} is not defined; give its site LEF")
            site_width, site_height = sites[macro.site]
            if site_height != macro.height or site_width != width:
                raise PinAccessError(f"{where}: site {macro.site} is {um(site_width)} by {um(site_height)} um, "
                                     f"the cell {um(macro.height)} um high on {um(width)} um columns")
            if macro.height not in (height, 2 * height):
                raise PinAccessError(f"{where}: height {um(macro.height)} um is neither one nor two "
                                     f"{ROW_SITE} rows")
            if macro.width % width:
                raise PinAccessError(f"{where}: width {um(macro.width)} um is not a whole number of sites")
            if not {"X", "Y"} <= set(macro.symmetry):
                raise PinAccessError(f"{where}: SYMMETRY {' '.join(macro.symmetry) or '(none)'} lacks X or Y, "
                                     "so the cell cannot take all four orientations")
            found.append(Candidate(macro, macro.height // height))
    if not found:
        raise PinAccessError("no logic cell (CLASS CORE with a signal pin) in the given LEF files")
    return found, site_files, skipped


# THE TEST ROWS

@dataclass
class Placed:
    name: str
    master: str
    x: int
    y: int
    orientation: str


@dataclass
class Plan:
    width: int
    height: int
    rows: list                    # (y, orientation)
    instances: list               # the cell under test first
    nets: dict                    # pin: [(instance, pin)]
    rails: list                   # (net, y)
    rail_width: int


def placed_centre(macro, pin, orientation):
    x0, y0, x1, y1 = macro.pins[pin].box()
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    if orientation in ("FN", "S"):
        x = macro.width - x
    if orientation in ("FS", "S"):
        y = macro.height - y
    return x, y


def plan_rows(candidate, orientation, kit):
    """The cell in one orientation between kit buffers, with a buffer on every signal pin."""
    macro, buffer = candidate.macro, kit.buffer
    site, row_height = kit.sites[ROW_SITE]
    margin = MARGIN_SITES * site

    # a row below and a row above the cell's own rows; ubm_dh starts on a VGND rail
    if candidate.rows == 1:
        middle = "N" if orientation in ("N", "FN") else "FS"
        other = "FS" if middle == "N" else "N"
        orientations = [other, middle, other]
    else:
        orientations = ["FS", "N", "FS", "N"]
    rows = [((1 + index) * row_height, row) for index, row in enumerate(orientations)]
    cell_x = margin + buffer.width
    instances = [Placed("dut", macro.name, cell_x, rows[1][0], orientation)]
    nets = {}

    bands = [[] for _ in range(candidate.rows)]
    for pin in macro.signal_pins:
        x, y = placed_centre(macro, pin.name, orientation)
        bands[min(candidate.rows - 1, max(0, int(y // row_height)))].append((x, y, pin))

    # the outermost pins of each band take the abutting buffers, turned to face the cell
    outer = {0: [], len(rows) - 1: []}
    for band, members in enumerate(bands):
        members.sort(key=lambda member: (member[0], member[2].name))
        row_y, row_orientation = rows[1 + band]
        ends = {"left": members[0] if members else None, "right": members[-1] if len(members) > 1 else None}
        for side, member in ends.items():
            name = f"{side}{band}"
            x = margin if side == "left" else cell_x + macro.width
            if member is None:
                instances.append(Placed(name, buffer.name, x, row_y, row_orientation))
                continue
            pin = member[2]
            used = "X" if pin.driven else "A"
            on_right = placed_centre(buffer, used, "N")[0] > buffer.width / 2
            placed = row_orientation if on_right == (side == "left") else FLIPPED[row_orientation]
            instances.append(Placed(name, buffer.name, x, row_y, placed))
            nets[pin.name] = [("dut", pin.name), (name, used)]
        for member in members:
            if member is ends["left"] or member is ends["right"]:
                continue
            x, y, pin = member
            lower = y < macro.height / 2 if candidate.rows == 1 else band == 0
            outer[0 if lower else len(rows) - 1].append((cell_x + x, pin))

    # the other pins take a buffer in the row below or above, slid right where two would overlap
    for row, members in outer.items():
        row_y, row_orientation = rows[row]
        end = 0
        for x, pin in sorted(members, key=lambda member: (member[0], member[1].name)):
            used = "X" if pin.driven else "A"
            wanted = x - placed_centre(buffer, used, row_orientation)[0]
            start = max(end, round(wanted / site) * site)
            name = f"buffer_{pin.name}"
            instances.append(Placed(name, buffer.name, start, row_y, row_orientation))
            nets[pin.name] = [("dut", pin.name), (name, used)]
            end = start + buffer.width

    right = max(instance.x + (macro.width if instance.name == "dut" else buffer.width) for instance in instances)
    rails = set()
    for y, row in rows:
        rails.add(("VGND" if row == "N" else "VPWR", y))
        rails.add(("VPWR" if row == "N" else "VGND", y + row_height))
    ground = buffer.pins["VGND"].box()
    ordered = {pin.name: nets[pin.name] for pin in macro.signal_pins}
    return Plan(math.ceil((right + margin) / site) * site, (len(rows) + 2) * row_height, rows, instances,
                ordered, sorted(rails, key=lambda rail: (rail[1], rail[0])), ground[3] - ground[1])


def def_text(plan, site):
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pinaccess ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {plan.width} {plan.height} ) ;"]
    for index, (y, orientation) in enumerate(plan.rows):
        lines.append(f"ROW row{index} {ROW_SITE} 0 {y} {orientation} DO {plan.width // site} BY 1 STEP {site} 0 ;")

    lines.append(f"COMPONENTS {len(plan.instances)} ;")
    for instance in plan.instances:
        lines.append(f"- {instance.name} {instance.master} + FIXED ( {instance.x} {instance.y} ) "
                     f"{instance.orientation} ;")
    lines.append("END COMPONENTS")

    # met1 followpins over every row edge, as the kit flows' power grid draws them
    lines.append("SPECIALNETS 2 ;")
    for net, use, well in (("VGND", "GROUND", "VNB"), ("VPWR", "POWER", "VPB")):
        wires = [f"met1 {plan.rail_width} + SHAPE FOLLOWPIN ( 0 {y} ) ( {plan.width} * )"
                 for name, y in plan.rails if name == net]
        lines.append(f"- {net} ( * {net} ) ( * {well} ) + ROUTED " + "\n    NEW ".join(wires) + f" + USE {use} ;")
    lines.append("END SPECIALNETS")

    lines.append(f"NETS {len(plan.nets)} ;")
    for index, ends in enumerate(plan.nets.values()):
        connections = " ".join(f"( {instance} {pin} )" for instance, pin in ends)
        lines.append(f"- n{index} {connections} + USE SIGNAL ;")
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


# OPENROAD SCRIPT

def tcl_text(kit, site_files, cell_file, plan, macro):
    """The run script, and the pin of each net name it uses."""
    nets = {f"n{index}": pin for index, pin in enumerate(plan.nets)}
    braced = lambda text: "{" + str(text) + "}"
    lines = [f"read_lef {braced(kit.tech)}"]
    lines += [f"read_lef {braced(path)}" for path in site_files if Path(path) != Path(cell_file)]
    lines += [f"read_lef {braced(kit.cells)}", f"read_lef {braced(cell_file)}",
              f"if {{[[ord::get_db] findMaster {braced(macro.name)}] eq \"NULL\"}} {{",
              f"  puts \"{PREFIX} missing master\"",
              "  exit 1",
              "}",
              "read_def design.def"]
    for layer, x_offset, x_pitch, y_offset, y_pitch in kit.tracks:
        lines.append(f"make_tracks {layer} -x_offset {x_offset} -x_pitch {x_pitch} "
                     f"-y_offset {y_offset} -y_pitch {y_pitch}")
    lines += [f"set_routing_layers -signal {SIGNAL_LAYERS}",
              "set pins {" + " ".join(nets) + "}",
              f"set master {braced(macro.name)}",
              f"set iterations {ROUTE_ITERATIONS}",
              ROUTINE]
    return "\n".join(lines) + "\n", nets


ROUTINE = r"""
set block [ord::get_db_block]
set links {}
foreach net [$block getNets] {
  foreach iterm [$net getITerms] { lappend links [list $iterm $net] }
}

proc connect_only {names} {
  global links
  foreach link $links {
    lassign $link iterm net
    if {[$iterm getNet] ne "NULL"} { $iterm disconnect }
  }
  foreach link $links {
    lassign $link iterm net
    if {[lsearch -exact $names [$net getName]] >= 0} { $iterm connect $net }
  }
}

proc points_of_master {} {
  global block master
  set found {}
  foreach ap [$block getAccessPoints] {
    set mpin [$ap getMPin]
    if {$mpin eq "NULL"} { continue }
    set mterm [$mpin getMTerm]
    if {[[$mterm getMaster] getName] ne $master} { continue }
    lassign [$ap getPoint] x y
    lappend found "[$mterm getName] $x $y [[$ap getLayer] getName]"
  }
  return $found
}

proc attempt {names} {
  connect_only $names
  if {[catch {pin_access} message]} { return $message }
  return ok
}

# ACCESS POINTS, ONE PIN AT A TIME
# Pin access stops at the first pin with no point, so each pin is tried with only its own net
# connected; the other pins are then skipped as dangling.
set routed {}
foreach pin $pins {
  set result [attempt [list $pin]]
  if {$result ne "ok"} {
    puts "pinaccess: points $pin error $result"
    continue
  }
  lappend routed $pin
  foreach point [points_of_master] { puts "pinaccess: point $pin $point" }
  puts "pinaccess: points $pin done"
}

# ACCESS PATTERN AND ROUTING
if {$routed eq {}} {
  puts "pinaccess: route skipped"
} else {
  set result [attempt $routed]
  puts "pinaccess: pattern {$routed} $result"
  if {$result ne "ok"} {
    # drop each pin in turn while the pattern still fails, leaving a least set that clashes
    set keep $routed
    foreach pin $routed {
      set trial [lsearch -all -inline -not -exact $keep $pin]
      set result [attempt $trial]
      puts "pinaccess: pattern {$trial} $result"
      if {$result ne "ok"} { set keep $trial }
    }
  } else {
    foreach point [points_of_master] { puts "pinaccess: joint $point" }
    if {[catch {global_route} message]} {
      puts "pinaccess: route global error $message"
    } elseif {[catch {detailed_route -no_pin_access -droute_end_iter $iterations -output_drc drc.rpt} message]} {
      puts "pinaccess: route detailed error $message"
    } else {
      set category [$block findMarkerCategory DRC]
      if {$category eq "NULL"} {
        puts "pinaccess: violations unknown"
      } else {
        puts "pinaccess: violations [$category getMarkerCount]"
      }
      foreach pin $routed {
        puts "pinaccess: wire $pin [expr {[[$block findNet $pin] getWire] ne "NULL"}]"
      }
    }
  }
}
puts "pinaccess: end"
"""


# READING A RUN

@dataclass
class Outcome:
    cell: str
    orientation: str
    pins: list
    points: dict = field(default_factory=dict)      # pin: [(x, y, layer)], nm from the placed cell's corner
    failures: list = field(default_factory=list)


ERROR_LINE = re.compile(r"\[ERROR ([A-Z]+-\d+)\] ?(.*)")
LINE_FORMS = {
    "point": re.compile(r"point (\S+) (\S+) (-?\d+) (-?\d+) (\S+)"),
    "points": re.compile(r"points (\S+) (done|error (.+))"),
    "pattern": re.compile(r"pattern \{([^{}]*)\} (.+)"),
    "joint": re.compile(r"joint (\S+) (-?\d+) (-?\d+) (\S+)"),
    "skipped": re.compile(r"route skipped"),
    "stage": re.compile(r"route (global|detailed) error (.+)"),
    "violations": re.compile(r"violations (\d+|unknown)"),
    "wire": re.compile(r"wire (\S+) ([01])"),
    "missing": re.compile(r"missing master"),
    "end": re.compile(r"end"),
}
DRC_TYPE = re.compile(r"violation type: (.+)")
DRC_SOURCES = re.compile(r"\s+srcs:(.*)")
DRC_BOX = re.compile(r"\s+bbox = \((-?[\d.]+), (-?[\d.]+)\) - \((-?[\d.]+), (-?[\d.]+)\) on Layer (\S+)")


def parse_lines(text):
    """The check's own lines of a run log, each matched to its form, and OpenROAD's errors."""
    lines, errors, unparsed = [], [], []
    for line in text.splitlines():
        error = ERROR_LINE.search(line)
        if error:
            errors.append((error.group(1), error.group(2).strip()))
        if not line.startswith(PREFIX):
            continue
        body = line[len(PREFIX):].strip()
        for kind, form in LINE_FORMS.items():
            match = form.fullmatch(body)
            if match:
                lines.append((kind, match.groups()))
                break
        else:
            unparsed.append(line)
    return lines, errors, unparsed


def parse_drc(text):
    """The violations of a detailed_route -output_drc report as (type, sources, box in nm, layer)."""
    violations, unparsed = [], []
    lines = [line for line in text.splitlines() if line.strip()]
    index = 0
    while index < len(lines):
        kind = DRC_TYPE.fullmatch(lines[index])
        sources = DRC_SOURCES.fullmatch(lines[index + 1]) if kind and index + 1 < len(lines) else None
        box = DRC_BOX.fullmatch(lines[index + 2]) if sources and index + 2 < len(lines) else None
        if not box:
            unparsed.append(lines[index])
            index += 1
            continue
        corners = tuple(round(float(value) * 1000) for value in box.groups()[:4])
        violations.append((kind.group(1).strip(), sources.group(1).split(), corners, box.group(5)))
        index += 3
    return violations, unparsed


def least_clash(pins, trials):
    """The pins left after the clash search: a trial that still fails becomes the new set."""
    keep = list(pins)
    for trial, result in trials:
        if result != "ok":
            keep = list(trial)
    return keep


def logged(errors, code):
    return next((message for found, message in errors if found == code), "no ERROR line in the log")


def owner(source, pin_of):
    kind, _, name = source.partition(":")
    if kind == "net":
        return f"net of {pin_of(name)}"
    if kind == "inst":
        return "the cell" if name == "dut" else f"kit cell {name}"
    return source


def read_outcome(outcome, text, returncode, nets, report=None, origin=(0, 0)):
    """Fills the outcome's points and failures from one run log and its DRC report."""
    lines, errors, unparsed = parse_lines(text)
    for line in unparsed:
        outcome.failures.append(f"unparsed line in the run log: {line.strip()}")
    kinds = [kind for kind, _ in lines]
    complete = "end" in kinds
    if "missing" in kinds:
        outcome.failures.append("OpenROAD did not load the cell's macro from its LEF")
    if not complete:
        stopped = [line.strip() for line in text.splitlines() if line.startswith("Error: ")]
        outcome.failures.append(f"the run log has no end line (OpenROAD exit status {returncode})"
                                + (f" after {stopped[-1]}" if stopped else ""))
    elif returncode != 0:
        outcome.failures.append(f"OpenROAD exit status {returncode}")

    # A log cut short is one failure with its ERROR lines, not a list of every missing result.
    explained = set()
    routed = read_points(outcome, lines, errors, nets, explained, complete)
    if complete and read_pattern(outcome, lines, errors, nets, routed, explained):
        read_route(outcome, lines, errors, nets, routed, explained, report, origin)
    for code, message in errors:
        if code not in explained:
            outcome.failures.append(f"OpenROAD error {code}: {message}")
    return outcome


def read_points(outcome, lines, errors, nets, explained, complete=True):
    """The access points of each pin tried alone; returns the pins whose pin access ran through."""
    fail = outcome.failures.append
    found, finished, routed = {}, set(), []
    for kind, groups in lines:
        if kind == "point":
            net, term, x, y, layer = groups
            found.setdefault(net, []).append((term, int(x), int(y), layer))
            continue
        if kind != "points":
            continue
        net, status, code = groups
        pin = nets.get(net, net)
        finished.add(net)
        if status == "done":
            points = found.pop(net, [])
            others = sorted({term for term, *_ in points if term != pin})
            if others:
                fail(f"pin {pin}: its run also listed access points of {', '.join(others)}")
            outcome.points[pin] = [(x, y, layer) for term, x, y, layer in points if term == pin]
            routed.append(pin)
            continue
        explained.add(code)
        if code == NO_POINT:
            if not any(found_code == NO_POINT and f"dut/{pin} " in f"{message} " for found_code, message in errors):
                fail(f"pin {pin}: pin access stopped with {code}, but the log does not name dut/{pin}")
            outcome.points[pin] = []
        elif code == NO_PATTERN:
            fail(f"pin {pin}: no valid access pattern with only this pin connected ({code}: {logged(errors, code)})")
        else:
            fail(f"pin {pin}: pin access stopped with {code}: {logged(errors, code)}")
    for net in found:
        fail(f"access points of {nets.get(net, net)} without their result line")
    for net, pin in nets.items():
        if net not in finished and complete:
            fail(f"pin {pin}: no access-point result in the run log")

    for pin in outcome.pins:
        points = outcome.points.get(pin)
        if points is None:
            continue
        if not points:
            fail(f"pin {pin}: no access point ({NO_POINT})")
        elif len(points) < LEAST_POINTS:
            fail(f"pin {pin}: {len(points)} access point, fewer than {LEAST_POINTS}")
    return routed


def read_pattern(outcome, lines, errors, nets, routed, explained):
    """The access pattern of every pin with points; True when routing results should follow."""
    fail = outcome.failures.append
    names = lambda group: [nets.get(net, net) for net in group.split()]
    patterns = [groups for kind, groups in lines if kind == "pattern"]
    skipped = "skipped" in [kind for kind, _ in lines]
    if skipped or not routed:
        if routed:
            fail(f"routing was skipped, although {', '.join(routed)} had access points")
        elif not skipped:
            fail("the run log has no line for the skipped routing")
        return False
    if not patterns:
        fail("the run log has no access-pattern result")
        return False

    tried, result = patterns[0]
    if names(tried) != routed:
        fail(f"the access pattern was tried on {', '.join(names(tried)) or 'no pin'}, "
             f"not on {', '.join(routed)}")
    if result == "ok":
        if len(patterns) > 1:
            fail("the run log has clash-search lines after a valid access pattern")
        # the points of a pin tried alone must be those it has with every pin connected
        joint = {}
        for kind, groups in lines:
            if kind == "joint":
                term, x, y, layer = groups
                joint.setdefault(term, []).append((int(x), int(y), layer))
        for pin in sorted(set(joint) - set(routed)):
            fail(f"pin {pin}: access points with every pin connected, but none alone")
        for pin in routed:
            alone, together = sorted(outcome.points.get(pin, [])), sorted(joint.get(pin, []))
            if alone != together:
                fail(f"pin {pin}: its access points alone ({len(alone)}) differ from those with every pin "
                     f"connected ({len(together)})")
        return True

    explained.add(result)
    trials = [(names(trial), status) for trial, status in patterns[1:]]
    if len(trials) != len(routed):
        fail(f"the clash search tried {len(trials)} sets, not {len(routed)}")
    keep = [pin for pin in outcome.pins if pin in least_clash(routed, trials)]
    cause = f"{result}: {logged(errors, result)}"
    if not keep:
        fail(f"no valid access pattern even with no pin of the cell connected ({cause})")
    elif len(keep) == 1:
        fail(f"pin {keep[0]}: no valid access pattern beside the kit cells ({cause})")
    else:
        fail(f"pins {', '.join(keep)}: no valid access pattern together ({cause})")
    return False


def read_route(outcome, lines, errors, nets, routed, explained, report, origin):
    fail = outcome.failures.append
    pin_of = lambda net: nets.get(net, net)
    stages = [groups for kind, groups in lines if kind == "stage"]
    for stage, code in stages:
        explained.add(code)
        fail(f"{stage} routing stopped with {code}: {logged(errors, code)}")
    if stages:
        return

    counts = [groups[0] for kind, groups in lines if kind == "violations"]
    if len(counts) != 1 or counts[0] == "unknown":
        fail("the run log has no readable violation count after detailed routing")
    elif report is None:
        fail("detailed routing left no DRC report")
    else:
        violations, unparsed = parse_drc(report)
        for line in unparsed:
            fail(f"unparsed line in the DRC report: {line.strip()}")
        if int(counts[0]) != len(violations):
            fail(f"OpenROAD counts {counts[0]} violations, its DRC report lists {len(violations)}")
        for kind, sources, (x0, y0, x1, y1), layer in violations:
            where = (f"({um(x0 - origin[0])}, {um(y0 - origin[1])}) to "
                     f"({um(x1 - origin[0])}, {um(y1 - origin[1])}) um from the cell's corner")
            owners = ", ".join(owner(source, pin_of) for source in sources) or "no owner given"
            fail(f"routing violation {kind} on {layer} at {where}, {owners}")

    wires = {pin_of(groups[0]): groups[1] for kind, groups in lines if kind == "wire"}
    for pin in routed:
        if pin not in wires:
            fail(f"pin {pin}: no wire result after detailed routing")
        elif wires[pin] != "1":
            fail(f"pin {pin}: its net has no wire after detailed routing")


# ONE CELL IN ONE ORIENTATION

def run_job(candidate, orientation, kit, site_files, out, openroad):
    macro = candidate.macro
    outcome = Outcome(macro.name, orientation, [pin.name for pin in macro.signal_pins])
    folder = Path(out) / macro.name / orientation
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    plan = plan_rows(candidate, orientation, kit)
    (folder / "design.def").write_text(def_text(plan, kit.sites[ROW_SITE][0]))
    script, nets = tcl_text(kit, site_files, macro.path.resolve(), plan, macro)
    (folder / "run.tcl").write_text(script)
    log = folder / "run.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "-threads", "1", "run.tcl"],
                                  cwd=folder, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        outcome.failures.append(f"OpenROAD did not start: {error}")
        return outcome
    drc = folder / "drc.rpt"
    report = drc.read_text(errors="replace") if drc.is_file() else None
    cell = plan.instances[0]
    return read_outcome(outcome, log.read_text(errors="replace"), done.returncode, nets, report, (cell.x, cell.y))


# REPORT

def least(counts):
    """The least known count over the orientations and where it is; a tie goes to the first."""
    known = [(count, orientation) for orientation, count in counts.items() if count is not None]
    if not known:
        return None, None
    return min(known, key=lambda item: item[0])


def report(outcomes):
    for cell in dict.fromkeys(outcome.cell for outcome in outcomes):
        mine = {outcome.orientation: outcome for outcome in outcomes if outcome.cell == cell}
        pins = next(iter(mine.values())).pins
        print(f"{cell}: access points (x y layer) in um from the placed cell's lower-left corner")
        for orientation, outcome in mine.items():
            for pin in pins:
                points = outcome.points.get(pin)
                if points is None:
                    print(f"  {orientation} {pin}: not counted")
                    continue
                where = " ".join(f"({um(x)} {um(y)} {layer})" for x, y, layer in sorted(points))
                print(f"  {orientation} {pin}: {len(points)}" + (f" at {where}" if points else ""))
        print(f"  {'pin':10s}" + "".join(f"{orientation:>5s}" for orientation in mine) + "  least")
        for pin in pins:
            counts = {orientation: None if outcome.points.get(pin) is None else len(outcome.points[pin])
                      for orientation, outcome in mine.items()}
            count, where = least(counts)
            columns = "".join(f"{'-' if value is None else value:>5}" for value in counts.values())
            print(f"  {pin:10s}{columns}  " + ("-" if count is None else f"{count} ({where})"))

    failures = [(outcome, failure) for outcome in outcomes for failure in outcome.failures]
    for outcome, failure in failures:
        print(f"FAIL {outcome.cell} {outcome.orientation}: {failure}")
    return len(failures)


# COMMAND LINE

class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise PinAccessError(message)


def counted(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def check(arguments):
    if not arguments.lefs:
        raise PinAccessError("no LEF file given")
    if arguments.jobs < 1:
        raise PinAccessError("--jobs must be at least 1")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise PinAccessError("openroad is not on PATH")
    kit = load_kit()
    found, site_files, skipped = candidates(arguments.lefs, kit)
    for line in skipped:
        print(line)

    work = [(candidate, orientation) for candidate in found for orientation in ORIENTATIONS]
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, len(work))) as pool:
        outcomes = list(pool.map(lambda item: run_job(*item, kit, site_files, arguments.out, openroad), work))
    return found, report(outcomes)


def main(argv=None):
    parser = Arguments(prog="python -m ubmorph.pinaccess",
                       description="place each logic cell between kit cells and route every pin in OpenROAD")
    parser.add_argument("lefs", nargs="*", metavar="LEF", help="our cell LEFs and site LEFs")
    parser.add_argument("--out", default=str(ROOT / "build" / "pinaccess"), help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="OpenROAD runs at once")
    start = time.monotonic()
    try:
        arguments = parser.parse_args(argv)
        found, failures = check(arguments)
    except Exception as error:
        if not isinstance(error, PinAccessError):
            traceback.print_exc()
        print(f"{PREFIX} {error}")
        print(f"{PREFIX} {time.monotonic() - start:.0f} s")
        print(f"{PREFIX} FAIL, the check could not run")
        return 1

    print(f"{PREFIX} {time.monotonic() - start:.0f} s")
    cells = counted(len(found), "cell")
    if failures:
        print(f"{PREFIX} FAIL, {counted(failures, 'finding')} over {cells} in {len(ORIENTATIONS)} orientations")
        return 1
    print(f"{PREFIX} PASS, {cells} in {len(ORIENTATIONS)} orientations, every pin routed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
