from pathlib import Path

import pytest

from ubmorph.layout.cell import build_layout
from ubmorph.layout.compact import CompactionError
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


@pytest.mark.parametrize("n_l, p_l", [(0.15, 0.18), (0.18, 0.15)])
def test_one_gate_of_two_lengths_refused(rules, tmp_path, n_l, p_l):
    # the n and p devices of one column share a poly gate, which has one length; before this check the build
    # drew the n device's length for both and the layout no longer matched the netlist
    text = (CASES / "good_inv.toml").read_text()
    old_n = 'sh = { w = 0.65, l = 0.15, nf = 1, stack = 1 }'
    old_p = 'sh = { w = 1.0, l = 0.15, nf = 1, stack = 1 }'
    assert old_n in text and old_p in text
    text = text.replace(old_n, f'sh = {{ w = 0.65, l = {n_l}, nf = 1, stack = 1 }}')
    text = text.replace(old_p, f'sh = {{ w = 1.0, l = {p_l}, nf = 1, stack = 1 }}')
    path = tmp_path / "inv_two_lengths.toml"
    path.write_text(text)
    with pytest.raises(CompactionError, match=f"MN1 has L {n_l:g} um and MP1 {p_l:g} um"):
        build_layout(load_source(path, rules), rules)


def test_one_gate_of_one_longer_length_builds(rules, tmp_path):
    text = (CASES / "good_inv.toml").read_text().replace("l = 0.15, nf = 1, stack = 1 }\ndh", "l = 0.18, nf = 1, stack = 1 }\ndh")
    assert text.count("l = 0.18") == 2
    path = tmp_path / "inv_long.toml"
    path.write_text(text)
    layout = build_layout(load_source(path, rules), rules)
    gates = [shape for shape in layout.shapes if shape.layer == "poly" and not shape.name.startswith("polypad")]
    assert len(gates) == 1 and abs(gates[0].x1 - gates[0].x0 - 0.18) < 1e-9
