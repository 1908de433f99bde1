import math
import os
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
LIBRARY = {"sh": "ubm_sh", "dh": "ubm_dh"}
HEIGHT = 2.72                     # ubm_sh, and the VPWR rail of ubm_dh
EPSILON = 1e-4                    # GDS coordinates come back on a 5 nm database grid as floats

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)


def build(project, out, cell, template="sh"):
    """Builds one cell in one template with the package, rules and cells found under project."""
    environment = dict(os.environ, PYTHONPATH=str(project))
    probe = subprocess.run([sys.executable, "-c", "import ubmorph.source as s; print(s.ROOT)"],
                           cwd=project, env=environment, capture_output=True, text=True)
    assert probe.returncode == 0, probe.stderr
    assert Path(probe.stdout.strip()) == project

    result = subprocess.run([sys.executable, "-m", "ubmorph", "build", cell, "--templates", template,
                             "--out", str(out)], cwd=project, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    path = out / "gds" / f"{LIBRARY[template]}__{cell}.gds"
    assert path.exists()
    return path


def read_cell(path):
    library = gdstk.read_gds(str(path))
    return next(cell for cell in library.cells if cell.name == path.stem)


def boxes(path):
    """Bounding boxes of every polygon in the cell, by (layer, datatype)."""
    found = {}
    for polygon in read_cell(path).polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    return found


def inside(inner, outer):
    return (outer[0] - EPSILON <= inner[0] and inner[2] <= outer[2] + EPSILON
            and outer[1] - EPSILON <= inner[1] and inner[3] <= outer[3] + EPSILON)


def intersection(first, second):
    x0, y0 = max(first[0], second[0]), max(first[1], second[1])
    x1, y1 = min(first[2], second[2]), min(first[3], second[3])
    if x1 - x0 > EPSILON and y1 - y0 > EPSILON:
        return (x0, y0, x1, y1)
    return None


def distance(first, second):
    dx = max(0.0, first[0] - second[2], second[0] - first[2])
    dy = max(0.0, first[1] - second[3], second[1] - first[3])
    return math.hypot(dx, dy)


def contact_to_gate(path):
    """Distance from every diffusion licon to its nearest gate."""
    found = boxes(path)
    diffusion = found[DIFF]
    gates = [gate for poly in found[POLY] for diff in diffusion
             if (gate := intersection(poly, diff)) is not None]
    contacts = [licon for licon in found[LICON] if any(inside(licon, diff) for diff in diffusion)]
    assert gates and contacts
    return [min(distance(licon, gate) for gate in gates) for licon in contacts]


def signal_mcons(path):
    """mcons that are not on the supply rails."""
    rails = (0.0, HEIGHT)
    centres = [(y0 + y1) / 2 for x0, y0, x1, y1 in boxes(path)[MCON]]
    return [y for y in centres if all(abs(y - rail) > EPSILON for rail in rails)]


def mcon_heights(path):
    return Counter((round(via[1], 3), round(via[3], 3)) for via in boxes(path)[MCON])


def upper_licons(path, under, x=None):
    """licons in the upper half of the cell that lie inside a rectangle of layer under, and cross x if given."""
    found = boxes(path)
    return [licon for licon in found.get(LICON, [])
            if (licon[1] + licon[3]) / 2 > HEIGHT / 2
            and any(inside(licon, outer) for outer in found.get(under, []))
            and (x is None or licon[0] - EPSILON <= x <= licon[2] + EPSILON)]


def label_x(path, text):
    return label_point(path, text)[0]


def label_point(path, text, layer=None):
    origins = [label.origin for label in read_cell(path).labels
               if label.text == text and (layer is None or (label.layer, label.texttype) == layer)]
    assert origins, f"{path.name} has no label {text}"
    return origins[0]


def tap_licons(path, pick):
    """licons inside the tap that pick chooses from every tap of the cell."""
    found = boxes(path)
    tap = pick(found[TAP])
    return [licon for licon in found.get(LICON, []) if inside(licon, tap)]


def lowest(taps):
    return min(taps, key=lambda box: box[1])


def across_vpwr(taps):
    crossing = [box for box in taps if box[1] < HEIGHT < box[3]]
    assert len(crossing) == 1
    return crossing[0]


def holding(pins, point):
    x, y = point
    return [pin for pin in pins
            if pin[0] - EPSILON <= x <= pin[2] + EPSILON and pin[1] - EPSILON <= y <= pin[3] + EPSILON]


def replaced(entries, old, new):
    return [new if entry == old else entry for entry in entries]


# CHECKS PER FAULT

def check_contact_to_gate(clean, patched):
    assert min(contact_to_gate(clean)) >= 0.050 - EPSILON
    close = [gap for gap in contact_to_gate(patched) if gap < 0.050 - EPSILON]
    assert close
    assert min(close) >= 0.045 - EPSILON


def check_dropped_via(clean, patched):
    assert len(signal_mcons(patched)) == len(signal_mcons(clean)) - 1

    # the missing via is one that met1 reaches by a drop in the clean cell, taller than either pad of a via
    # on a trunk (0.23 um wide pad, 0.29 um tall pad). The columns may move once it is gone, so vias are
    # matched by their height.
    missing = mcon_heights(clean) - mcon_heights(patched)
    assert sum(missing.values()) == 1
    low, high = next(iter(missing))
    candidates = [via for via in boxes(clean)[MCON] if (round(via[1], 3), round(via[3], 3)) == (low, high)]
    drops = [metal for metal in boxes(clean)[MET1] for via in candidates
             if inside(via, metal) and metal[3] - metal[1] > 0.29 + EPSILON]
    assert drops


def check_dropped_sum_contact(clean, patched):
    # SUM's pin label sits over its output contact column
    column = label_x(clean, "SUM")
    before = upper_licons(clean, DIFF, column)
    assert before
    assert len(upper_licons(patched, DIFF, column)) == len(before) - 1


def check_dropped_ntap_contact(clean, patched):
    before = upper_licons(clean, TAP)
    assert before
    assert len(upper_licons(patched, TAP)) == len(before) - 1


def check_dropped_lower_ptap_contact(clean, patched):
    assert sorted(boxes(patched)[TAP]) == sorted(boxes(clean)[TAP])
    before = tap_licons(clean, lowest)
    assert before
    assert len(tap_licons(patched, lowest)) < len(before)
    assert len(boxes(patched)[LICON]) == len(boxes(clean)[LICON]) - len(before)


def check_dropped_middle_ntap_contacts(clean, patched):
    assert sorted(boxes(patched)[TAP]) == sorted(boxes(clean)[TAP])
    before = tap_licons(clean, across_vpwr)
    assert before
    assert tap_licons(patched, across_vpwr) == []
    assert len(boxes(patched)[LICON]) == len(boxes(clean)[LICON]) - len(before)


def check_moved_sum_pin(clean, patched):
    # SUM's pin label is left where it was, over a pin shape that is gone
    total = boxes(clean)[LI1_PIN]
    sum_pin = holding(total, label_point(clean, "SUM", LI1_LABEL))
    cout_pin = holding(total, label_point(clean, "COUT", LI1_LABEL))
    assert len(sum_pin) == 1 and len(cout_pin) == 1 and sum_pin != cout_pin

    moved = boxes(patched)[LI1_PIN]
    assert label_point(patched, "SUM", LI1_LABEL) == label_point(clean, "SUM", LI1_LABEL)
    assert holding(moved, label_point(patched, "SUM", LI1_LABEL)) == []
    assert sorted(moved) == sorted(replaced(total, sum_pin[0], cout_pin[0]))


def lef_layers(path, section):
    """Layers and rectangles under one PIN (or OBS) of the LEF built beside a GDS."""
    lef = path.parent.parent / "lef" / f"{path.stem}.lef"
    found = []
    inside_section = False
    layer = None
    for line in lef.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            inside_section = words[1] == section
        elif words[0] == "OBS":
            inside_section = section == "OBS"
        elif words[0] == "END" and (words[1:] == [section] or section == "OBS"):
            inside_section = False
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and inside_section:
            found.append((layer, *(round(float(value), 3) for value in words[1:5])))
    return found


def check_pin_met1_as_obs(clean, patched):
    # A's met1 (its trunk and via pads) leaves the PIN and joins OBS; its li1 stays
    before = lef_layers(clean, "A")
    after = lef_layers(patched, "A")
    metal = [box for box in before if box[0] == "met1"]
    assert metal and [box for box in before if box[0] == "li1"]
    assert after == [box for box in before if box[0] != "met1"]
    assert set(metal) <= set(lef_layers(patched, "OBS")) and not set(metal) & set(lef_layers(clean, "OBS"))


# patch -> (template, cell it builds, check)
CHECKS = {
    "compactor_contact_to_gate.patch": ("sh", "fa_cx_1", check_contact_to_gate),
    "router_drops_via.patch": ("sh", "fa_cx_1", check_dropped_via),
    "gds_drops_sum_contact.patch": ("sh", "fa_cx_1", check_dropped_sum_contact),
    "tap_drops_ntap_contact.patch": ("sh", "tap_1", check_dropped_ntap_contact),
    "dh_tap_drops_ptap_contact.patch": ("dh", "tap_1", check_dropped_lower_ptap_contact),
    "dh_tap_drops_ntap_contacts.patch": ("dh", "tap_1", check_dropped_middle_ntap_contacts),
    "gds_moves_sum_pin.patch": ("sh", "fa_cx_1", check_moved_sum_pin),
    "lef_pin_met1_as_obs.patch": ("sh", "fa_cx_1", check_pin_met1_as_obs),
}


@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("clean")
    built = sorted({(template, cell) for template, cell, check in CHECKS.values()})
    return {(template, cell): build(ROOT, out, cell, template) for template, cell in built}


def test_every_patch_has_a_check():
    assert sorted(path.name for path in FAULTS.glob("*.patch")) == sorted(CHECKS)


def test_signoff_faults_are_covered():
    table = tomllib.loads((ROOT / "signoff" / "ubmorph.toml").read_text())
    listed = sorted(Path(fault["patch"]).name for fault in table.get("fault", []))
    assert listed == sorted(CHECKS)


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_fault_shows_in_the_built_views(clean_gds, tmp_path, name):
    patch = FAULTS / name
    assert patch.read_text().startswith("Deliberate test bug")

    # a missing patch tool must fail the test, never skip it
    tool = shutil.which("patch")
    assert tool is not None, "the patch tool is needed to apply the fault patches"

    project = tmp_path / "project"
    for folder in ("ubmorph", "rules", "cells"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run([tool, "-p1", "--batch", "--forward", "-i", str(patch)],
                             cwd=project, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    template, cell, check = CHECKS[name]
    patched_gds = build(project, tmp_path / "build", cell, template)
    check(clean_gds[template, cell], patched_gds)
