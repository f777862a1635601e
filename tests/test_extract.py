# ======================================================================
# test_extract.py  Own extraction of isolbox cells
# ======================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO     = Path(__file__).resolve().parents[1]
EXTRACT  = REPO / "layout" / "extract.py"

# The NMOS sits at the rule margin inside a 5 um box, whose inner edge is
# at the origin. Both layouts are kept alive, because kit.pcell caches
# variants by the layout's id, which a freed layout can pass on.
BUILDER = """
import sys
sys.path.insert(0, sys.argv[1])
import kit

layouts = []

def build(name, ring_wired):
    layout = kit.new_layout()
    layouts.append(layout)
    top = layout.create_cell("tiny")
    kit.place(top, kit.pcell(layout, "isolbox", l="5u", w="5u", cont_ring="O"), 0, 0)
    kit.place(top, kit.pcell(layout, "nmosHV", w="1u", l="1u", ng="1"), 0.62, 0.62)
    kit.ptap(top, 6.0, 1.0, 1.0, 1.0)
    kit.port(top, "Metal1", "VSS", 6.2, 1.2, 6.8, 1.8)
    if ring_wired:
        kit.port(top, "Metal1", "VDD", -0.66, 1.0, -0.42, 2.0)
    else:
        kit.port(top, "Metal1", "VDD", 6.0, 4.0, 7.0, 4.5)
    kit.write(top, f"{sys.argv[2]}/{name}.gds")

build("tiny", True)
build("open_ring", False)
"""


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def python_exe():
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(python).is_file():
        pytest.fail(f"PYTHON_EXE {python} does not exist, the extraction tests cannot run")
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, the extraction tests cannot run")
    return python


@pytest.fixture(scope="session")
def layouts(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    result = subprocess.run([python_exe, "-c", BUILDER, str(REPO / "layout"), str(folder)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"the test layouts were not built: {result.stderr}")
    (folder / "tiny.spice").write_text("* tiny\n.subckt tiny VDD VSS\n.ends tiny\n")
    (folder / "wider.spice").write_text("* tiny\n.subckt tiny VDD VSS\n+ VCM\n.ends tiny\n")
    return folder


@pytest.fixture
def extract(python_exe, layouts):
    def run(gds, schematic="tiny.spice"):
        output = layouts / f"{Path(gds).stem}_{Path(schematic).stem}_own.spice"
        output.unlink(missing_ok=True)
        result = subprocess.run([python_exe, str(EXTRACT), str(layouts / gds), "tiny", "-o", str(output),
                                 "--schematic", str(layouts / schematic)],
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
        return result, output
    return run


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_isolbox_terminals_from_layout(extract):
    result, output = extract("tiny.gds")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ".subckt tiny VDD VSS" in lines

    boxes = [line.split() for line in lines if line.lower().startswith("xiso")]
    assert len(boxes) == 1
    name, well, ring, substrate, model, *sizes = boxes[0]
    assert (ring, substrate, model) == ("VDD", "VSS", "isolbox")
    assert sorted(sizes) == ["l=5u", "w=5u"]

    nmos = [line.split() for line in lines if " sg13_hv_nmos " in line]
    assert len(nmos) == 1
    assert nmos[0][4] == well
    assert well not in ("VDD", "VSS")
    assert "pre_layout=0" in nmos[0]


def test_capacitance_kept(extract):
    result, output = extract("tiny.gds")
    assert result.returncode == 0, result.stderr
    assert any(line.startswith("C") for line in output.read_text().splitlines())
    assert " fF, written to " in result.stdout


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_open_ring_fails(extract):
    result, output = extract("open_ring.gds")
    assert result.returncode != 0
    assert "ring of isolbox 0" in result.stderr
    assert not output.exists()


def test_missing_gds_fails(extract):
    result, output = extract("absent.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stderr
    assert not output.exists()


def test_unlabelled_port_fails(extract):
    result, output = extract("tiny.gds", "wider.spice")
    assert result.returncode != 0
    assert "port VCM" in result.stderr
    assert not output.exists()
