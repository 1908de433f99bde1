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
