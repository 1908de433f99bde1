import os
from pathlib import Path

import pytest

from ubmorph.rules import RuleError, load_rules

ROOT = Path(__file__).resolve().parent.parent
TABLE = (ROOT / "rules" / "sky130.toml").read_text()
GRID = 0.005

# li.6 and m1.6 are least areas in um2, so the length grid does not apply to them
AREA_RULES = {"li.6", "m1.6"}


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def copy_table(tmp_path, text):
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return path


def refusal(path):
    with pytest.raises(RuleError) as caught:
        load_rules(path=path)
    return str(caught.value)


def on_grid(value):
    steps = round(value / GRID)
    return abs(steps * GRID - value) < 1e-9


# TEMPLATES

@pytest.mark.parametrize("name, height, site", [
    ("ubm_sh", 2.72, "unithd"),
    ("ubm_dh", 5.44, "ubm_dh"),
])
def test_template(rules, name, height, site):
    template = rules.template(name)
    assert template["height"] == height
    assert template["site"] == site


def test_rule_value(rules):
    assert rules.value("licon.11a") == 0.050
    assert rules.grid == GRID


# REFUSED TABLES

def test_missing_template_refused(tmp_path):
    start = TABLE.index("[template.ubm_dh]")
    end = TABLE.index("# TAPS")
    path = copy_table(tmp_path, TABLE[:start] + TABLE[end:])
    assert "missing key template.ubm_dh" in refusal(path)


def test_missing_grid_refused(tmp_path):
    assert "grid = 0.005\n" in TABLE
    path = copy_table(tmp_path, TABLE.replace("grid = 0.005\n", "", 1))
    assert "missing key grid" in refusal(path)


def test_missing_template_field_refused(tmp_path):
    assert "max_w = { n = 0.65, p = 2.47 }\n" in TABLE
    path = copy_table(tmp_path, TABLE.replace("max_w = { n = 0.65, p = 2.47 }\n", "", 1))
    assert "missing key template.ubm_dh.max_w" in refusal(path)


def test_unknown_kit_refused():
    with pytest.raises(RuleError, match="no rule table for kit nokit"):
        load_rules("nokit")


def test_garbled_table_refused(tmp_path):
    path = copy_table(tmp_path, TABLE.replace("grid = 0.005", "grid = 0.005 um", 1))
    assert refusal(path).startswith(f"{path}: ")


def test_missing_file_refused(tmp_path):
    path = tmp_path / "nothing.toml"
    assert "no such rule table" in refusal(path)


# GRID

def test_rules_in_steps(rules):
    assert rules.steps("licon.9") == 22
    assert rules.steps("poly.2") == 42
    assert set(rules.step_counts) == set(rules.rules) - AREA_RULES
    with pytest.raises(RuleError, match="area"):
        rules.steps("li.6")


@pytest.mark.parametrize("value", ["0.1725", "0.1675"])
def test_off_grid_rule_refused(tmp_path, value):
    assert '[rule."licon.1"]\nvalue = 0.170\n' in TABLE
    path = copy_table(tmp_path, TABLE.replace('[rule."licon.1"]\nvalue = 0.170\n',
                                              f'[rule."licon.1"]\nvalue = {value}\n', 1))
    assert f"rule licon.1 = {value} um is off the 0.005 um grid" in refusal(path)


def test_area_rule_off_the_length_grid_accepted(rules):
    assert rules.value("li.6") == 0.0561
    assert not on_grid(rules.value("li.6"))


@pytest.mark.parametrize("name", ["ubm_sh", "ubm_dh"])
def test_template_on_grid(rules, name):
    template = rules.template(name)
    values = [template["height"], template["site_width"], template["rail_met1"], template["rail_li1"],
              template["rail_mcon_x"], template["well_margin"], *template["tracks"]]
    for layer in ("nwell", "nsdm", "psdm", "hvtp", "areaid"):
        values.extend(y for pair in template[layer] for y in pair)
    for half in template["halves"]:
        values.extend((half["ndiff_edge"], half["pdiff_edge"]))
    assert [value for value in values if not on_grid(value)] == []


# CHANNEL MINIMA

def test_channel_minima_from_their_rules(rules):
    value = rules.value
    contact_to_pdiff = value("licon.9") + value("nsd.5a")
    pad = value("licon.1") + 2 * value("licon.8a")

    # two heights one stagger pitch apart (0.48 um), or an n pad and a p pad whose poly keeps poly.2
    staggered = value("licon.14") + 0.48 + value("licon.1") + contact_to_pdiff
    split = value("licon.14") + pad + value("poly.2") + value("licon.1") + contact_to_pdiff
    assert round(staggered, 4) == value("channel.staggered")
    assert round(split, 4) == value("channel.split")


# MET1 TRACKS ON THE BLOCK'S GRID

def kit_met1_grid():
    """The y offset and pitch of met1 tracks in a block of the kit's cells, from the kit's tracks.info."""
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "openlane" / "sky130_fd_sc_hd" / "tracks.info"
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["met1", "Y"]:
            return float(words[2]), float(words[3])
    raise AssertionError(f"{path} has no met1 Y line")


@pytest.mark.parametrize("name", ["ubm_sh", "ubm_dh"])
def test_tracks_on_the_block_grid_in_both_flips(rules, name):
    offset, pitch = kit_met1_grid()
    template = rules.template(name)
    assert (template["met1_grid"]["offset"], template["met1_grid"]["pitch"]) == (offset, pitch)
    for track in template["tracks"]:
        for y in (track, template["height"] - track):           # N and FS; S and FN leave y alone
            k = (y - offset) / pitch
            assert abs(k - round(k)) < 1e-6, f"{name} track {track} lies at {y:.3f} um, off the grid"


@pytest.mark.parametrize("old, new", [
    ("tracks = [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]", "tracks = [0.515, 0.85, 1.19, 1.53, 1.87, 2.21]"),
    ("tracks = [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]", "tracks = [0.51, 0.85, 1.19, 1.53, 1.87, 2.205]"),
    ("4.59, 4.93]", "4.59, 4.925]"),
])
def test_track_one_step_off_the_grid_refused(tmp_path, old, new):
    assert old in TABLE
    path = copy_table(tmp_path, TABLE.replace(old, new, 1))
    assert "off the block's met1 grid" in refusal(path)


def test_missing_met1_grid_refused(tmp_path):
    line = "met1_grid = { offset = 0.17, pitch = 0.34 }\n"
    assert TABLE.count(line) == 2
    path = copy_table(tmp_path, TABLE.replace(line, "", 1))
    assert "missing key template.ubm_sh.met1_grid" in refusal(path)


# PIN LANDINGS

@pytest.mark.parametrize("value, accepted", [("2", 2), ("0", 0), ("-1", None), ('"two"', None), ("1.5", None),
                                             ("true", None)])
def test_landing_count(tmp_path, value, accepted):
    assert "landings = 2\n" in TABLE
    rules = load_rules(path=copy_table(tmp_path, TABLE.replace("landings = 2\n", f"landings = {value}\n", 1)))
    if accepted is None:
        with pytest.raises(RuleError, match="pins.landings must be a whole number"):
            rules.landings()
    else:
        assert rules.landings() == accepted


def test_missing_landing_count_refused(tmp_path):
    rules = load_rules(path=copy_table(tmp_path, TABLE.replace("landings = 2\n", "", 1)))
    with pytest.raises(RuleError, match="pins.landings must be a whole number, not None"):
        rules.landings()


def kit_via_pad(name):
    """Width and height of the met1 of one of the kit's fixed vias, from its technology LEF."""
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    text = path.read_text()
    body = text[text.index(f"VIA {name} DEFAULT"):text.index(f"END {name}")]
    layer = None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "met1":
            x0, y0, x1, y1 = map(float, words[1:5])
            return round(x1 - x0, 4), round(y1 - y0, 4)
    raise AssertionError(f"{name} has no met1 in {path}")


def test_landing_box_from_the_kit_vias(rules):
    # the stub and its halo make the box about 0.92 um long
    assert (rules.value("landing.pad_x"), rules.value("landing.pad_y")) == kit_via_pad("L1M1_PR") == (0.29, 0.23)
    along = rules.value("landing.pad_x") / 2 + rules.value("landing.stub") + rules.value("m1.1") / 2 \
        + 2 * rules.value("m1.2")
    across = rules.value("landing.pad_y") + 2 * rules.value("m1.2")
    assert (round(along, 4), round(across, 4)) == (0.915, 0.51)
