# ======================================================================
# test_symmetry.py  Coupling balance check on small extractions
# ======================================================================

import subprocess
import sys
from pathlib import Path

import pytest

REPO      = Path(__file__).resolve().parents[1]
SYMMETRY  = REPO / "layout" / "symmetry.py"
BALANCED  = REPO / "tests" / "cases" / "symmetry_balanced.spice"
PAIRS     = REPO / "tests" / "cases" / "symmetry_pairs.txt"


def check(netlist, pairs=PAIRS):
    command = [sys.executable, str(SYMMETRY), str(netlist)]
    if pairs is not None:
        command += ["--pairs", str(pairs)]
    return subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)


@pytest.fixture
def variant(tmp_path):
    """The balanced netlist with lines added before its .ends, or with lines dropped."""
    def make(added=(), dropped=None):
        lines = BALANCED.read_text().splitlines()
        if dropped:
            lines = [line for line in lines if dropped not in line.split()]
        lines[-1:-1] = list(added)
        path = tmp_path / "variant.spice"
        path.write_text("\n".join(lines) + "\n")
        return path
    return make


# ----------------------------------------------------------------------
# Balanced and unbalanced netlists
# ----------------------------------------------------------------------

def test_balanced_passes():
    result = check(BALANCED)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 pairs, " in result.stdout and ", 0 failed" in result.stdout
    assert "SUMP / SUMN: total 30.500 / 31.700 fF" in result.stdout


def test_within_one_limit_passes():
    # 20.0 against 20.9 fF is under 10 %, 0.6 against 0.1 fF is under 1 fF,
    # 15.0 against 16.2 fF is over 1 fF but under 10 %.
    result = check(BALANCED)
    rows = {line.split()[0]: line for line in result.stdout.splitlines() if line.startswith("  ")}
    assert rows["VDD"].split()[1:4] == ["20.000", "20.900", "0.900"]
    assert rows["VDD"].endswith("ok")
    assert rows["DR"].split()[1:3] == ["0.600", "0.100"] and rows["DR"].endswith("ok")
    assert rows["VBP"].split()[1:3] == ["15.000", "16.200"] and rows["VBP"].endswith("ok")


@pytest.mark.parametrize("line, sides", [("Cx SUMP VBN 5f", ("8.000", "3.000")),
                                         ("Cx SUMN VBN 5e-15", ("3.000", "8.000"))])
def test_imbalance_on_either_side_fails(variant, line, sides):
    result = check(variant([line]))
    assert result.returncode == 1
    assert f"FAIL SUMP / SUMN to VBN: {sides[0]} fF against {sides[1]} fF" in result.stdout
    assert f"largest asymmetry: SUMP / SUMN to VBN, {sides[0]} fF against {sides[1]} fF" in result.stdout
    assert ", 1 failed" in result.stdout


def test_pair_net_compared_with_its_mirror(variant):
    # C(SUMP, OUTP) against C(SUMN, OUTN), not against C(SUMN, OUTP)
    result = check(variant(["Cx SUMN OUTN 5f"]))
    assert result.returncode == 1
    assert "FAIL SUMP / SUMN to OUTP / OUTN: 2.000 fF against 7.000 fF" in result.stdout
    assert ", 1 failed" in result.stdout


def test_crossed_coupling_balanced(variant):
    result = check(variant(["Cx SUMP OUTN 5f", "Cy SUMN OUTP 5f"]))
    assert result.returncode == 0, result.stdout


def test_both_limits_needed(variant):
    # 11.5 against 10 fF is over both limits, 10.95 against 10 fF over neither.
    assert check(variant(["Cx SUMP VSS 1.5f"])).returncode == 1
    assert check(variant(["Cx SUMP VSS 0.95f"])).returncode == 0


# ----------------------------------------------------------------------
# Inputs that cannot be judged
# ----------------------------------------------------------------------

def test_missing_pair_net_fails(variant):
    result = check(variant(dropped="SUMN"))
    assert result.returncode == 2
    assert "pair net SUMN is missing" in result.stderr


def test_core_pairs_missing_from_small_netlist():
    result = check(BALANCED, pairs=None)
    assert result.returncode == 2
    assert "x1n" in result.stderr and "is missing" in result.stderr


@pytest.mark.parametrize("line", ["Cx SUMP VBN", "Cx SUMP VBN 5x", "this line is garbled"])
def test_garbled_line_fails(variant, line):
    result = check(variant([line]))
    assert result.returncode == 2
    assert "line 23" in result.stderr


def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "does not exist" in result.stderr


def test_empty_pair_list_fails(tmp_path):
    pairs = tmp_path / "pairs.txt"
    pairs.write_text("# nothing\n")
    result = check(BALANCED, pairs)
    assert result.returncode == 2
    assert "holds no pair" in result.stderr
