from pathlib import Path

import pytest

from ubmorph.layout.place import PlaceError, place
from ubmorph.rules import load_rules
from ubmorph.source import load_source

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_inverter_columns(rules):
    cell = load_source(CASES / "good_inv.toml", rules)
    placement = place(cell, "sh")
    kinds = [slot.kind for slot in placement.slots]
    assert kinds == ["contact", "gate", "contact"]


def test_fingers_refused(rules, tmp_path):
    text = (CASES / "good_inv.toml").read_text()
    assert "nf = 1" in text
    path = tmp_path / "inv_f2.toml"
    path.write_text(text.replace("nf = 1", "nf = 2", 1))
    cell = load_source(path, rules)
    with pytest.raises(PlaceError, match="fingers"):
        place(cell, "sh")
