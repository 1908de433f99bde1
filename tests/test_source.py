from pathlib import Path

import pytest

from ubmorph.rules import load_rules
from ubmorph.source import Size, SourceError, load_source

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GOOD_INV = (CASES / "good_inv.toml").read_text()


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def refusal(path, rules):
    with pytest.raises(SourceError) as caught:
        load_source(path, rules)
    return str(caught.value)


def variant(tmp_path, old, new):
    assert old in GOOD_INV
    path = tmp_path / "inv_variant.toml"
    path.write_text(GOOD_INV.replace(old, new, 1))
    return path


# REFUSED CASES

@pytest.mark.parametrize("case, where, detail", [
    ("bad_garbled", "line 21", "Invalid value"),
    ("bad_missing_key", "device.MP1.sh", "missing key"),
    ("bad_device_type", "device.MN1.type", "nfet_01v8_lvt"),
    ("bad_off_grid", "device.MN1.sh.w", "grid"),
    ("bad_below_min", "device.MP1.sh.l", "minimum"),
    ("bad_undriven", "net ANN", "undriven"),
    ("bad_dangling", "net VGN", "dangling"),
    ("bad_port_no_device", "ports.inputs", "EN reaches no device"),
    ("bad_unplaced", "placement.n", "MN2 is not in the device list"),
])
def test_bad_case_refused(rules, case, where, detail):
    path = CASES / f"{case}.toml"
    message = refusal(path, rules)
    assert message.startswith(f"{path}: {where}: ")
    assert detail in message


@pytest.mark.parametrize("old, new, where, detail", [
    ('n = ["MN1"]', 'n = ["MN1", "|", "MN1"]', "placement.n", "MN1 is placed twice"),
    ('p = ["MP1"]', "p = []", "device.MP1", "never placed"),
    ('n = ["MN1"]\np = ["MP1"]', 'n = ["MP1"]\np = ["MN1"]', "placement.n", "belongs in row p"),
    ("nf = 1", "nf = 0", "device.MN1.sh.nf", "positive integer"),
    ("stack = 1", "stack = 1.5", "device.MN1.sh.stack", "positive integer"),
    ('b = "VNB"', 'b = "VGND"', "device.MN1.b", "VNB"),
    ('Y = "~A"', 'Z = "~A"', "function.Y", "missing key"),
    ('Y = "~A"', 'Y = "~B"', "function.Y", "B is not an input"),
    ('d = "Y"', 'd = "Y"\nsize = 2', "device.MN1.size", "unknown key"),
    ('kind = "logic"', 'kind = "analog"', "kind", "analog"),
])
def test_other_faults_refused(rules, tmp_path, old, new, where, detail):
    path = variant(tmp_path, old, new)
    message = refusal(path, rules)
    assert message.startswith(f"{path}: {where}: ")
    assert detail in message


ROUTING = 'p = ["MP1"]\n'


@pytest.mark.parametrize("routing, detail", [
    ('[routing]\nopposite = [["A", "Y"], ["A", "AX"]]', "AX is not a net of the cell"),
    ('[routing]\nopposite = [["A", "VGND"]]', "VGND is a supply"),
    ('[routing]\nopposite = [["A", "A"]]', "A is paired with itself"),
    ('[routing]\nopposite = [["A", "Y"], ["Y", "A"]]', "Y and A are listed twice"),
    ('[routing]\nopposite = [["A", "Y", "A"]]', "is not a pair of nets"),
    ('[routing]\nopposite = ["A", "Y"]', "is not a pair of nets"),
    ('[routing]\nopposite = "A Y"', "must be a list of net pairs"),
    ('[routing]\napart = [["A", "Y"]]', "unknown key"),
    ('[routing]\n', "missing key"),
])
def test_bad_routing_refused(rules, tmp_path, routing, detail):
    path = variant(tmp_path, ROUTING, ROUTING + "\n" + routing + "\n")
    message = refusal(path, rules)
    assert message.startswith(f"{path}: routing")
    assert detail in message


def test_routing_not_a_table_refused(rules, tmp_path):
    path = variant(tmp_path, 'kind = "logic"\n', 'kind = "logic"\nrouting = 3\n')
    message = refusal(path, rules)
    assert message.startswith(f"{path}: routing: ")
    assert "must be a table" in message


def test_opposite_pairs_read(rules, tmp_path):
    path = variant(tmp_path, ROUTING, ROUTING + '\n[routing]\nopposite = [["Y", "A"]]\n')
    assert load_source(path, rules).opposite == [("Y", "A")]
    assert load_source(CASES / "good_inv.toml", rules).opposite == []


def test_full_adder_lists_its_opposite_nets(rules):
    cell = load_source(ROOT / "cells" / "fa_cx_1.toml", rules)
    assert ("H", "HN") in cell.opposite and ("BN", "BB") in cell.opposite


def test_stack_net_clash_refused(rules, tmp_path):
    path = variant(tmp_path, 'd = "Y"', 'd = "MN1_s"')
    text = path.read_text().replace('Y = "~A"', 'MN1_s = "~A"').replace('outputs = ["Y"]', 'outputs = ["MN1_s"]')
    path.write_text(text.replace("nf = 1, stack = 1 }", "nf = 1, stack = 2 }", 1))
    assert "device.MN1.sh.stack: internal net MN1_s" in refusal(path, rules)


def test_generated_name_clash_refused(rules, tmp_path):
    path = variant(tmp_path, "nf = 1, stack = 1 }", "nf = 1, stack = 2 }")
    text = path.read_text().replace('name = "MP1"', 'name = "MN1_a"').replace('p = ["MP1"]', 'p = ["MN1_a"]')
    path.write_text(text)
    assert "device.MN1_a.sh: the name MN1_a is also made from device MN1" in refusal(path, rules)


def test_missing_file_refused(rules, tmp_path):
    assert "no such cell source" in refusal(tmp_path / "nothing.toml", rules)


# ACCEPTED CASES

def test_inverter(rules):
    cell = load_source(CASES / "good_inv.toml", rules)
    assert cell.name == "good_inv"
    assert cell.kind == "logic"
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.function == {"Y": "~A"}
    assert [device.name for device in cell.devices] == ["MN1", "MP1"]
    assert cell.device("MN1").sizes == {"sh": Size(0.65, 0.15, 1, 1), "dh": Size(0.65, 0.15, 1, 1)}
    assert cell.device("MP1").sizes["dh"] == Size(0.5, 0.15, 2, 1)
    assert cell.placement == {"n": ["MN1"], "p": ["MP1"]}
    assert cell.nets() == {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}


def test_tap(rules):
    cell = load_source(CASES / "good_tap.toml", rules)
    assert (cell.kind, cell.sites) == ("tap", 1)
    assert cell.ports == ["VGND", "VPWR"]
    assert cell.taps == [{"type": "ptap", "net": "VGND"}, {"type": "ntap", "net": "VPWR"}]
    assert cell.devices == []


def test_fill(rules):
    cell = load_source(CASES / "good_fill.toml", rules)
    assert (cell.kind, cell.sites) == ("fill", 1)
    assert cell.ports == ["VGND", "VPWR", "VNB", "VPB"]
    assert cell.taps == []


def test_full_adder(rules):
    cell = load_source(ROOT / "cells" / "fa_cx_1.toml", rules)
    assert cell.name == "fa_cx_1"
    assert cell.ports == ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "SUM", "COUT"]
    assert len(cell.devices) == 30
    assert set(cell.function) == {"SUM", "COUT"}
    placed = [token for row in ("n", "p") for token in cell.placement[row] if token != "|"]
    assert sorted(placed) == sorted(device.name for device in cell.devices)


# STACKS

def test_stack_expansion(rules, tmp_path):
    path = variant(tmp_path, "sh = { w = 0.65, l = 0.15, nf = 1, stack = 1 }",
                   "sh = { w = 0.65, l = 0.15, nf = 1, stack = 2 }")
    cell = load_source(path, rules)
    upper, lower = cell.device("MN1").expanded("sh")
    assert (upper.name, upper.d, upper.g, upper.s, upper.b) == ("MN1_a", "Y", "A", "MN1_s", "VNB")
    assert (lower.name, lower.d, lower.g, lower.s, lower.b) == ("MN1_b", "MN1_s", "A", "VGND", "VNB")
    assert upper.sizes == lower.sizes == {"sh": Size(0.65, 0.15, 1, 1)}
    assert cell.device("MP1").expanded("sh") == [cell.device("MP1")]
    assert cell.nets("sh") == cell.nets() | {"MN1_s"}


def test_missing_template_size(rules):
    cell = load_source(ROOT / "cells" / "fa_cx_1.toml", rules)
    with pytest.raises(SourceError, match="device.MN_AN.dh: missing key"):
        cell.physical("dh")
