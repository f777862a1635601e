# ======================================================================
# test_rules.py  Layout rule scripts on generated layouts
# ======================================================================

import os
import subprocess
from pathlib import Path

import pytest

REPO       = Path(__file__).resolve().parents[1]
RULES      = REPO / "layout" / "rules.py"
PICTURE    = REPO / "layout" / "picture.py"
GENERATOR  = REPO / "tests" / "cases" / "rule_layouts.py"

PNG_LIMIT  = 300_000     # bytes

#             case                  rule broken
TIE_CASES = [("lub_pass",           None),
             ("lub_fail",           "LU.b"),
             ("lub_partial_fail",   "LU.b"),
             ("lub_uncontacted",    "LU.b"),
             ("lub_isolated_pass",  None),
             ("lub_isolated_fail",  "LU.b")]

WIDE_CASES = [("m1_pass",            None),
              ("m1_fail",            "M1.e"),
              ("m1_short_run_pass",  None),
              ("m2_pass",            None),
              ("m2_fail",            "M2.e"),
              ("m3_wide_pass",       None),
              ("m3_wide_fail",       "M3.f"),
              ("tm2_pass",           None),
              ("tm2_fail",           "TM2.bR")]


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def python_exe():
    """The interpreter with the klayout module, which every test needs."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(python).is_file():
        pytest.fail(f"PYTHON_EXE {python} does not exist, the layout rule tests cannot run")
    probe = subprocess.run([python, "-c", "import klayout.db, klayout.lay"],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if probe.returncode != 0:
        pytest.fail(f"{python} cannot import klayout: {probe.stderr.strip()}")
    return python


@pytest.fixture(scope="session")
def layouts(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    result = subprocess.run([python_exe, str(GENERATOR), str(folder)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"rule_layouts.py failed with status {result.returncode}: {result.stderr}")
    return folder


@pytest.fixture
def check(python_exe):
    def run(rule, gds, *options):
        return subprocess.run([python_exe, str(RULES), rule, str(gds), *options], cwd=REPO,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return run


def assert_verdict(result, broken, summary):
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    if broken is None:
        assert result.returncode == 0, result.stdout
        assert lines == [f"{summary}: 0 violations"]
    else:
        assert result.returncode != 0
        assert lines[-1].startswith(f"{summary}: 1 violation")
        assert len(lines) == 2 and lines[0].startswith(f"{broken} "), result.stdout


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, broken", TIE_CASES)
def test_tie_reach(check, layouts, case, broken):
    assert_verdict(check("lub", layouts / f"{case}.gds"), broken, "LU.b")


def test_tie_reach_names_place(check, layouts):
    result = check("lub", layouts / "lub_fail.gds")
    assert "(27.000, 1.000) um" in result.stdout
    assert "substrate" in result.stdout


def test_tie_reach_flags_far_end_only(check, layouts):
    result = check("lub", layouts / "lub_partial_fail.gds")
    size = float(result.stdout.split(" x ")[0].split()[-1])
    assert size == pytest.approx(5.0, abs=0.1)


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, broken", WIDE_CASES)
def test_wide_spacing(check, layouts, case, broken):
    assert_verdict(check("widespace", layouts / f"{case}.gds"), broken, "wide spacing")


@pytest.mark.parametrize("case, space", [("m1_fail", "0.200"), ("m2_fail", "0.220"),
                                         ("m3_wide_fail", "0.500"), ("tm2_fail", "4.500")])
def test_wide_spacing_reports_space(check, layouts, case, space):
    assert f"space {space} um" in check("widespace", layouts / f"{case}.gds").stdout


# ----------------------------------------------------------------------
# Top cells
# ----------------------------------------------------------------------

def test_named_top_cell(check, layouts):
    gds = layouts / "two_tops.gds"
    assert check("lub", gds, "--top", "two_tops").returncode == 0
    far = check("lub", gds, "--top", "far_nplus")
    assert far.returncode != 0 and "LU.b: 1 violation" in far.stdout


@pytest.mark.parametrize("rule", ["lub", "widespace"])
def test_several_top_cells_need_a_name(check, layouts, rule):
    result = check(rule, layouts / "two_tops.gds")
    assert result.returncode != 0
    assert "--top" in result.stderr


@pytest.mark.parametrize("rule", ["lub", "widespace"])
def test_missing_top_cell(check, layouts, rule):
    result = check(rule, layouts / "lub_pass.gds", "--top", "core")
    assert result.returncode != 0
    assert "no cell core" in result.stderr


# ----------------------------------------------------------------------
# Layouts that cannot be judged
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rule", ["lub", "widespace"])
def test_missing_layout(check, tmp_path, rule):
    result = check(rule, tmp_path / "core.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("rule", ["lub", "widespace"])
def test_unreadable_layout(check, tmp_path, rule):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 4)
    result = check(rule, gds)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("rule, missing", [("lub", "Activ"), ("widespace", "metal")])
def test_layout_without_layers(check, layouts, rule, missing):
    result = check(rule, layouts / "empty.gds")
    assert result.returncode != 0
    assert f"no {missing}" in result.stderr


def test_metal_only_layout_has_no_tie_rule(check, layouts):
    result = check("lub", layouts / "m1_pass.gds")
    assert result.returncode != 0
    assert "no Activ" in result.stderr


# ----------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------

def test_picture(python_exe, layouts, tmp_path):
    png = tmp_path / "m3_wide_fail.png"
    result = subprocess.run([python_exe, str(PICTURE), str(layouts / "m3_wide_fail.gds"), str(png),
                             "--width", "600"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < PNG_LIMIT


def test_picture_of_missing_layout(python_exe, tmp_path):
    result = subprocess.run([python_exe, str(PICTURE), str(tmp_path / "core.gds"), str(tmp_path / "core.png")],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert not (tmp_path / "core.png").exists()
