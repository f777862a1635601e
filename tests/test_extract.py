# ======================================================================
# test_extract.py  Own extraction of isolbox cells
# ======================================================================

import os
import shutil
import subprocess
import sys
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

# two interleaved rppd segments, each end labelled
layout = kit.new_layout()
layouts.append(layout)
top = layout.create_cell("pair")
segment = kit.pcell(layout, "rppd", w="0.5u", l="5u")
for index, (low, high) in enumerate((("A1", "A2"), ("B1", "B2"))):
    x = index * 0.8 + 0.25
    kit.place(top, segment, index * 0.8, 0)
    kit.port(top, "Metal1", low, x - 0.1, -0.38, x + 0.1, -0.18)
    kit.port(top, "Metal1", high, x - 0.1, 5.18, x + 0.1, 5.38)
kit.ptap(top, 3.0, 1.0, 1.0, 1.0)
kit.port(top, "Metal1", "VSS", 3.2, 1.2, 3.8, 1.8)
kit.write(top, f"{sys.argv[2]}/pair.gds")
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
    (folder / "pair.spice").write_text("* pair\n.subckt pair A1 A2 B1 B2 VSS\n.ends pair\n")
    (folder / "wider.spice").write_text("* tiny\n.subckt tiny VDD VSS\n+ VCM\n.ends tiny\n")
    return folder


@pytest.fixture
def extract(python_exe, layouts):
    def run(gds, schematic="tiny.spice", cell="tiny", keep=None):
        output = layouts / f"{Path(gds).stem}_{Path(schematic).stem}_own.spice"
        output.unlink(missing_ok=True)
        command = [python_exe, str(EXTRACT), str(layouts / gds), cell, "-o", str(output),
                   "--schematic", str(layouts / schematic)]
        if keep:
            command += ["--keep", str(keep)]
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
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


# ----------------------------------------------------------------------
# Resistor bodies
# ----------------------------------------------------------------------

BODIES_EXT = """substrate "VSS" 0 0 0 0 hvppd
node "A1" 1 1 0 0 m1
node "A2" 1 1 0 0 m1
node "B1" 1 1 0 0 m1
node "B2" 1 1 0 0 m1
node "X" 1 1 0 0 m1
node "ba" 1 1 0 0 pres
node "bb" 1 1 0 0 pres
device rsubckt rppd 0 0 1 1 w=100 l=1000 "VSS" "ba" 0 0 "A1" 100 8,3 "A2" 100 8,3
device rsubckt rppd 0 0 1 1 w=100 l=1000 "VSS" "bb" 0 0 "B1" 100 8,3 "B2" 100 8,3
"""


@pytest.fixture(scope="module")
def module():
    sys.path.insert(0, str(REPO / "layout"))
    import extract as module
    return module


def test_fold_known_answer(module):
    nets = module.Nets(BODIES_EXT)
    bodies = module.resistor_bodies(BODIES_EXT)
    assert bodies == {"ba": ("A1", "A2", "VSS"), "bb": ("B1", "B2", "VSS")}
    capacitors = [("ba", "bb", "4f"), ("ba", "VSS", "2f"), ("X", "ba", "1f"), ("A1", "B1", "0.5f"), ("ba", "A1", "0.2f")]
    folded = {pair: value * 1e15 for pair, value in module.fold_bodies(capacitors, bodies, nets).items()}

    # a quarter of the body-to-body coupling on each pair of ends, half of a
    # body's coupling to X on each end, nothing of the body's own bulk
    expected = {("A1", "B1"): 1.5, ("A1", "B2"): 1.0, ("A2", "B1"): 1.0, ("A2", "B2"): 1.0,
                ("A1", "X"): 0.5, ("A2", "X"): 0.5, ("A1", "A2"): 0.1}
    assert folded.keys() == expected.keys()
    for pair, value in expected.items():
        assert folded[pair] == pytest.approx(value), pair


def test_unreadable_resistor_line_fails(module):
    with pytest.raises(module.ExtractionError, match="resistor line"):
        module.resistor_bodies('device rsubckt rppd 0 0 1 1 w=100 l=1000 "VSS" "ba" 0 0 "A1" 100 8,3\n')


def test_bodies_folded_in_layout(extract, layouts, tmp_path):
    result, output = extract("pair.gds", "pair.spice", "pair", keep=tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "Rfloat" not in text

    ext = (tmp_path / "pair.ext").read_text()
    bodies = set()
    for line in ext.splitlines():
        if line.startswith("device rsubckt rppd"):
            bodies.add(line.split('"')[3])
    assert len(bodies) == 2
    assert not any(body in text for body in bodies)

    # The ends carry at least the coupling between the two bodies.
    between = sum(float(value) * 1e-3 for first, second, value in
                  (line.replace('"', "").split()[1:4] for line in ext.splitlines() if line.startswith("cap "))
                  if {first, second} == bodies)
    assert between > 0
    ends = 0.0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("C") and {words[1][0], words[2][0]} == {"A", "B"}:
            ends += float(words[3].rstrip("f"))
    assert ends >= between
