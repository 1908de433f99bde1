import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VIEWS = {"gds": ".gds", "lef": ".lef", "cdl": ".cdl", "verilog": ".v"}


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "ubmorph", *arguments], cwd=ROOT, capture_output=True, text=True)


def stale_views(out, name):
    for view, suffix in VIEWS.items():
        (out / view).mkdir(parents=True, exist_ok=True)
        (out / view / f"{name}{suffix}").write_text("from an earlier build\n")


# LAYOUT ERRORS

def test_route_error_is_one_line(tmp_path):
    stale_views(tmp_path, "ubm_sh__bad_route")
    result = run("build", str(CASES / "bad_route.toml"), "--out", str(tmp_path))
    assert result.returncode == 1
    # the solve's own start and end lines, and nothing of a built cell
    lines = result.stdout.splitlines()
    assert len(lines) == 2, result.stdout
    assert lines[0].startswith("ubm_sh__bad_route: solving the channel assignment")
    assert lines[1].startswith("ubm_sh__bad_route: INFEASIBLE in ")
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("ubmorph: ubm_sh__bad_route: route: the channel assignment has no solution")
    assert [path.name for path in tmp_path.rglob("*") if path.is_file()] == []


def test_place_error_is_one_line(tmp_path):
    text = (CASES / "good_inv.toml").read_text()
    assert "nf = 1" in text
    source = tmp_path / "inv_f2.toml"
    source.write_text(text.replace("nf = 1", "nf = 2", 1))
    result = run("build", str(source), "--out", str(tmp_path / "build"))
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("ubmorph: ubm_sh__inv_f2: place: MN1 has 2 fingers")


def test_good_source_builds(tmp_path):
    result = run("build", str(CASES / "good_inv.toml"), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for view, suffix in VIEWS.items():
        assert (tmp_path / view / f"ubm_sh__good_inv{suffix}").is_file()


# KIT-RULE COMMAND

@pytest.mark.parametrize("arguments, status", [([], 1), (["nothing.gds"], 1)])
def test_kitrules_without_gds_fails(tmp_path, arguments, status):
    result = run("kitrules", *[str(tmp_path / name) for name in arguments])
    assert result.returncode == status
    assert "FAIL" in result.stdout.splitlines()[-1]
