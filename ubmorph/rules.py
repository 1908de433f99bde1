import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = {"sky130": ROOT / "rules" / "sky130.toml"}


class RuleError(Exception):
    pass


class Rules:
    def __init__(self, table, path):
        self.table = table
        self.path = path
        self.grid = self._need(table, "grid", "")
        self.layers = {name: tuple(pair) for name, pair in self._need(table, "layers", "").items()}
        self.rules = self._need(table, "rule", "")
        self.devices = self._need(table, "device", "")
        self.templates = self._need(table, "template", "")
        for name in ("ubm_sh", "ubm_dh"):
            self.template(name)

        # every length rule in whole grid steps, converted once
        self.step_counts = {}
        for name, entry in self.rules.items():
            if entry.get("unit") == "um2":
                continue
            value = self._need(entry, "value", f"rule.{name}.")
            self.step_counts[name] = self.to_steps(value, f"{self.path}: rule {name}")

    def _need(self, table, key, where):
        if key not in table:
            raise RuleError(f"{self.path}: missing key {where}{key}")
        return table[key]

    def value(self, name):
        entry = self.rules.get(name)
        if entry is None or "value" not in entry:
            raise RuleError(f"{self.path}: no rule {name}")
        return entry["value"]

    def steps(self, name):
        if name not in self.step_counts:
            self.value(name)
            raise RuleError(f"{self.path}: rule {name} is an area, not a length")
        return self.step_counts[name]

    def to_steps(self, value, what=""):
        """A derived length in whole grid steps; a value off the grid is refused."""
        count = round(value / self.grid)
        if abs(count * self.grid - value) > 1e-9:
            raise RuleError(f"{what or value} = {value} um is off the {self.grid} um grid")
        return count

    def device(self, kind):
        if kind not in self.devices:
            raise RuleError(f"{self.path}: no device {kind}")
        return self.devices[kind]

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"{self.path}: no layer {name}")
        return self.layers[name]

    def template(self, name):
        if name not in self.templates:
            raise RuleError(f"{self.path}: missing key template.{name}")
        template = self.templates[name]
        for key in ("height", "site", "site_width", "rails", "nwell", "nsdm", "psdm", "hvtp",
                    "areaid", "halves", "tracks", "met1_grid", "max_w"):
            self._need(template, key, f"template.{name}.")
        for flip in (False, True):
            for track in template["tracks"]:
                y = round(template["height"] - track, 4) if flip else track
                if not self.on_track_grid(y, template["met1_grid"]):
                    raise RuleError(f"{self.path}: template.{name} track {track} lies at {y} um "
                                    f"{'flipped' if flip else 'unflipped'}, off the block's met1 grid")
        return template

    def on_track_grid(self, y, grid):
        """True where y is offset + k pitch, to the 5 nm grid."""
        steps = round((y - grid["offset"]) / self.grid)
        pitch = round(grid["pitch"] / self.grid)
        return self.on_grid(y) and abs(steps * self.grid - (y - grid["offset"])) < 1e-9 and steps % pitch == 0

    def landings(self):
        """Landings that every signal pin must keep free for a block router (none where 0)."""
        count = self.table.get("pins", {}).get("landings")
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise RuleError(f"{self.path}: pins.landings must be a whole number, not {count!r}")
        return count

    def on_grid(self, value):
        steps = round(value / self.grid)
        return abs(steps * self.grid - value) < 1e-9


def load_rules(kit="sky130", path=None):
    if path is None:
        if kit not in KITS:
            raise RuleError(f"no rule table for kit {kit}; known kits: {', '.join(sorted(KITS))}")
        path = KITS[kit]
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table")
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}")
    if table.get("kit") != kit:
        raise RuleError(f"{path}: kit is {table.get('kit')!r}, not {kit!r}")
    return Rules(table, path)
