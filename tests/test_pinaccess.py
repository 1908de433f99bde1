import re
import shutil
from pathlib import Path

import pytest

from ubmorph.pinaccess import (ORIENTATIONS, Candidate, Outcome, PinAccessError, least, least_clash, load_kit,
                               main, parse_drc, plan_rows, read_lef, read_outcome, read_tracks)

CASES = Path(__file__).resolve().parent / "cases"
NETS = {"n0": "A", "n1": "B", "n2": "C"}


def check(capsys, tmp_path, *names):
    status = main(["--out", str(tmp_path / "runs"), "--jobs", "2", *[str(CASES / name) for name in names]])
    return status, capsys.readouterr().out.splitlines()


def failures(lines):
    return [line for line in lines if line.startswith("FAIL ")]


def counts(lines, pin):
    """Access points of one pin per orientation, from the printed lines."""
    found = {}
    for line in lines:
        match = re.match(rf"  (\S+) {pin}: (\d+)", line)
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def candidate(name, rows=1):
    (macro,) = read_lef(CASES / name).macros.values()
    return Candidate(macro, rows)


def outcome_of(text, report=None, returncode=0, pins=("A", "B")):
    outcome = Outcome("ubm_sh__pa_case", "N", list(pins))
    return read_outcome(outcome, text, returncode, {net: pin for net, pin in NETS.items() if pin in pins}, report)


# CELLS THAT PASS

def test_two_landings_pass(capsys, tmp_path):
    status, lines = check(capsys, tmp_path, "pinaccess_two_landings.lef")
    assert status == 0, "\n".join(lines)
    assert lines[-1].startswith("pinaccess: PASS")
    assert re.fullmatch(r"pinaccess: \d+ s", lines[-2])
    north = next(line for line in lines if line.startswith("  N A: "))
    assert "(1.150 0.850 li1)" in north and "(1.150 1.190 li1)" in north
    assert (tmp_path / "runs" / "ubm_sh__pa_two_landings" / "S" / "run.log").is_file()


def test_two_points_pass(capsys, tmp_path):
    status, lines = check(capsys, tmp_path, "pinaccess_two_points.lef")
    assert status == 0, "\n".join(lines)
    assert counts(lines, "A") == {orientation: 2 for orientation in ORIENTATIONS}
    assert counts(lines, "B") == {orientation: 2 for orientation in ORIENTATIONS}


def test_double_height_cell_passes(capsys, tmp_path):
    status, lines = check(capsys, tmp_path, "pinaccess_dh_site.lef", "pinaccess_dh.lef")
    assert status == 0, "\n".join(lines)
    assert lines[-1] == "pinaccess: PASS, 1 cell in 4 orientations, every pin routed"


# CELLS THAT FAIL

def test_covered_pin_fails_and_is_named(capsys, tmp_path):
    status, lines = check(capsys, tmp_path, "pinaccess_covered.lef")
    assert status == 1
    assert failures(lines) == [f"FAIL ubm_sh__pa_covered {orientation}: pin A: no access point (DRT-0073)"
                               for orientation in ORIENTATIONS]
    assert min(counts(lines, "B").values()) >= 2
    assert lines[-1].startswith("pinaccess: FAIL")


def test_clashing_landings_fail_with_drt_0085(capsys, tmp_path):
    status, lines = check(capsys, tmp_path, "pinaccess_clash.lef")
    assert status == 1
    found = failures(lines)
    assert len(found) == 4
    for orientation, line in zip(ORIENTATIONS, found):
        assert line.startswith(f"FAIL ubm_sh__pa_clash {orientation}: pins A, B: no valid access pattern "
                               "together (DRT-0085")
    # each pin alone has enough points, so the failure is the pattern
    assert min(counts(lines, "A").values()) >= 2 and min(counts(lines, "B").values()) >= 2


def test_one_point_fails_beside_two(capsys, tmp_path):
    status, lines = check(capsys, tmp_path, "pinaccess_one_point.lef")
    assert status == 1
    assert counts(lines, "A") == {orientation: 1 for orientation in ORIENTATIONS}
    assert counts(lines, "B") == {orientation: 2 for orientation in ORIENTATIONS}
    assert failures(lines) == [f"FAIL ubm_sh__pa_one_point {orientation}: pin A: 1 access point, fewer than 2"
                               for orientation in ORIENTATIONS]


def test_trapped_net_fails_with_a_violation(capsys, tmp_path):
    status, lines = check(capsys, tmp_path, "pinaccess_trapped.lef")
    assert status == 1
    assert counts(lines, "A") == {orientation: 2 for orientation in ORIENTATIONS}
    for orientation in ORIENTATIONS:
        named = [line for line in failures(lines) if line.startswith(f"FAIL ubm_sh__pa_trapped {orientation}: ")]
        assert named and all("routing violation" in line and "net of A" in line for line in named)


# INPUTS THAT CANNOT BE CHECKED

@pytest.mark.parametrize("names, message", [
    ((), "no LEF file given"),
    (("pinaccess_absent.lef",), "no such LEF file"),
    (("pinaccess_garbled.lef",), "pinaccess_garbled.lef:19: END inside a RECT statement"),
    (("pinaccess_truncated.lef",), "the file ends inside a block"),
    (("pinaccess_welltap.lef",), "no logic cell"),
    (("pinaccess_dh_site.lef",), "no logic cell"),
    (("pinaccess_dh.lef",), "site ubm_dh is not defined"),
])
def test_input_that_cannot_be_checked_fails(capsys, tmp_path, names, message):
    status, lines = check(capsys, tmp_path, *names)
    assert status == 1
    assert message in "\n".join(lines)
    assert lines[-1] == "pinaccess: FAIL, the check could not run"


def test_missing_openroad_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, lines = check(capsys, tmp_path, "pinaccess_two_landings.lef")
    assert status == 1
    assert "pinaccess: openroad is not on PATH" in lines
    assert lines[-1] == "pinaccess: FAIL, the check could not run"


def test_openroad_crash_fails(capsys, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(CASES / "pinaccess_crash_openroad", tools / "openroad")
    (tools / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    status, lines = check(capsys, tmp_path, "pinaccess_two_landings.lef")
    assert status == 1
    for orientation in ORIENTATIONS:
        assert (f"FAIL ubm_sh__pa_two_landings {orientation}: the run log has no end line "
                "(OpenROAD exit status 139)") in lines
    assert lines[-1].startswith("pinaccess: FAIL")


def test_missing_kit_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, lines = check(capsys, tmp_path, "pinaccess_two_landings.lef")
    assert status == 1
    assert "no such kit file" in lines[0]


def test_garbled_tracks_are_refused():
    with pytest.raises(PinAccessError, match=r"pinaccess_tracks_garbled.info:4: unparsed line"):
        read_tracks(CASES / "pinaccess_tracks_garbled.info")


def test_tracks_without_y_are_refused(tmp_path):
    path = tmp_path / "tracks.info"
    path.write_text("li1 X 0.23 0.46\n")
    with pytest.raises(PinAccessError, match="li1 lacks its X or Y tracks"):
        read_tracks(path)


# READING A RUN

def test_clean_run_has_no_failure():
    outcome = outcome_of((CASES / "pinaccess_run_pass.txt").read_text(), report="")
    assert outcome.failures == []
    assert outcome.points == {"A": [(1150, 850, "li1"), (1150, 1190, "li1")],
                              "B": [(2530, 850, "li1"), (2530, 1190, "li1")]}


@pytest.mark.parametrize("line, failure", [
    ("pinaccess: end", "the run log has no end line"),
    ("pinaccess: violations 0", "no readable violation count"),
    ("pinaccess: wire n1 1", "pin B: no wire result"),
    ("pinaccess: points n1 done", "access points of B without their result line"),
    ("pinaccess: pattern {n0 n1} ok", "no access-pattern result"),
])
def test_run_without_a_result_line_fails(line, failure):
    text = (CASES / "pinaccess_run_pass.txt").read_text()
    assert line in text
    outcome = outcome_of(text.replace(line + "\n", ""), report="")
    assert any(failure in found for found in outcome.failures), outcome.failures


def test_points_alone_must_match_the_joint_run():
    text = (CASES / "pinaccess_run_pass.txt").read_text().replace("pinaccess: joint B 2530 850 li1\n", "")
    outcome = outcome_of(text, report="")
    assert outcome.failures == ["pin B: its access points alone (2) differ from those with every pin connected (1)"]


def test_unparsed_line_fails():
    text = (CASES / "pinaccess_run_pass.txt").read_text().replace("pinaccess: wire n1 1", "pinaccess: wire n1")
    outcome = outcome_of(text, report="")
    assert "unparsed line in the run log: pinaccess: wire n1" in outcome.failures


def test_missing_drc_report_fails():
    outcome = outcome_of((CASES / "pinaccess_run_pass.txt").read_text(), report=None)
    assert outcome.failures == ["detailed routing left no DRC report"]


def test_violation_is_named():
    text = (CASES / "pinaccess_run_pass.txt").read_text().replace("violations 0", "violations 1")
    outcome = outcome_of(text, report=(CASES / "pinaccess_drc_short.txt").read_text())
    assert outcome.failures == ["routing violation Short on met1 at (3.520, 6.560) to (3.670, 6.700) um "
                                "from the cell's corner, the cell, net of A"]


def test_violation_count_must_match_the_report():
    text = (CASES / "pinaccess_run_pass.txt").read_text().replace("violations 0", "violations 2")
    outcome = outcome_of(text, report=(CASES / "pinaccess_drc_short.txt").read_text())
    assert "OpenROAD counts 2 violations, its DRC report lists 1" in outcome.failures


def test_garbled_drc_report_fails():
    violations, unparsed = parse_drc((CASES / "pinaccess_drc_garbled.txt").read_text())
    assert violations == []
    assert len(unparsed) == 3


def test_nonzero_exit_fails():
    outcome = outcome_of((CASES / "pinaccess_run_pass.txt").read_text(), report="", returncode=1)
    assert outcome.failures == ["OpenROAD exit status 1"]


def test_pin_without_point_is_named():
    outcome = outcome_of((CASES / "pinaccess_run_no_point.txt").read_text(), report="")
    assert outcome.points["A"] == []
    assert outcome.failures == ["pin A: no access point (DRT-0073)"]


def test_no_point_error_must_name_the_pin():
    text = (CASES / "pinaccess_run_no_point.txt").read_text().replace("dut/A ", "dut/B ")
    outcome = outcome_of(text, report="")
    assert "pin A: pin access stopped with DRT-0073, but the log does not name dut/A" in outcome.failures


def test_clash_names_the_least_set():
    outcome = outcome_of((CASES / "pinaccess_run_clash.txt").read_text(), pins=("A", "B", "C"))
    assert outcome.failures == ["pins A, B: no valid access pattern together "
                                "(DRT-0085: Valid access pattern combination not found for)"]


def test_unknown_error_is_reported():
    text = (CASES / "pinaccess_run_pass.txt").read_text()
    outcome = outcome_of(text + "[ERROR GRT-0116] Global routing finished with congestion.\n", report="")
    assert outcome.failures == ["OpenROAD error GRT-0116: Global routing finished with congestion."]


# LEAST AND OUTERMOST

@pytest.mark.parametrize("counts_by_orientation, expected", [
    ({"N": 3, "FN": 2, "FS": 4, "S": 5}, (2, "FN")),
    ({"N": 2, "FN": 3, "FS": 4, "S": 5}, (2, "N")),
    ({"N": 5, "FN": 4, "FS": 3, "S": 2}, (2, "S")),
    ({"N": None, "FN": 4, "FS": 3, "S": None}, (3, "FS")),
    ({"N": None, "FN": None, "FS": None, "S": None}, (None, None)),
])
def test_least_over_orientations(counts_by_orientation, expected):
    assert least(counts_by_orientation) == expected


@pytest.mark.parametrize("pins, trials, expected", [
    (["A", "B", "C"], [(["B", "C"], "ok"), (["A", "C"], "ok"), (["A", "B"], "DRT-0085")], ["A", "B"]),
    (["C", "B", "A"], [(["B", "A"], "DRT-0085"), (["A"], "ok"), (["B"], "ok")], ["B", "A"]),
    (["A", "B"], [(["B"], "DRT-0085"), ([], "ok")], ["B"]),
])
def test_least_clash(pins, trials, expected):
    assert least_clash(pins, trials) == expected


@pytest.mark.parametrize("orientation, left, right", [("N", "A", "B"), ("FN", "B", "A")])
def test_abutting_buffers_take_the_outermost_pins(kit, orientation, left, right):
    plan = plan_rows(candidate("pinaccess_two_points.lef"), orientation, kit)
    assert plan.nets[left] == [("dut", left), ("left0", "X" if left == "A" else "A")]
    assert plan.nets[right] == [("dut", right), ("right0", "X" if right == "A" else "A")]


@pytest.mark.parametrize("orientation, row", [("N", "N"), ("FN", "N"), ("FS", "FS"), ("S", "FS")])
def test_single_height_row(kit, orientation, row):
    plan = plan_rows(candidate("pinaccess_two_points.lef"), orientation, kit)
    cell, *others = plan.instances
    assert (cell.y, row) in plan.rows
    neighbours = sorted((other.x, other.x + kit.buffer.width) for other in others if other.y == cell.y)
    assert neighbours[0][1] == cell.x and neighbours[1][0] == cell.x + 3680


@pytest.mark.parametrize("orientation", ORIENTATIONS)
def test_double_height_row(kit, orientation):
    plan = plan_rows(candidate("pinaccess_dh.lef", rows=2), orientation, kit)
    cell, *others = plan.instances
    assert ("VGND", cell.y) in plan.rails and ("VGND", cell.y + 5440) in plan.rails
    assert ("VPWR", cell.y + 2720) in plan.rails
    for y in (cell.y, cell.y + 2720):
        sides = sorted((other.x, other.x + kit.buffer.width) for other in others if other.y == y)
        assert sides[0][1] == cell.x and sides[1][0] == cell.x + 2760


@pytest.mark.parametrize("orientation, order", [("N", ["B", "C"]), ("FN", ["C", "B"])])
def test_buffers_below_slide_apart(kit, orientation, order):
    plan = plan_rows(candidate("pinaccess_four_pins.lef"), orientation, kit)
    below = sorted((instance.x, instance.name) for instance in plan.instances if instance.y == plan.rows[0][0])
    assert [name for _, name in below] == [f"buffer_{pin}" for pin in order]
    assert below[1][0] - below[0][0] == kit.buffer.width
    assert all(len(ends) == 2 for ends in plan.nets.values()) and len(plan.nets) == 4
