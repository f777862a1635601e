# ======================================================================
# test_blocks.py  Block bench runner and its overrides
# ======================================================================

import re
import shutil
import subprocess
from pathlib import Path

REPO   = Path(__file__).resolve().parents[1]
RUNNER = REPO / "benches" / "blocks" / "run"

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)$")


def run_block(*words):
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run([str(RUNNER), *words], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    figures = {}
    resolved = [line for line in result.stdout.splitlines() if line.startswith("resolved ")]
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return resolved, figures


# ----------------------------------------------------------------------
# Mode override
# ----------------------------------------------------------------------
# The DDA's correction demand follows MODE, so its DR voltage must move.

def test_mode_override_reaches_the_deck():
    resolved_slow, slow = run_block("dda_open", "tt", "mode=0")
    resolved_fast, fast = run_block("dda_open", "tt", "mode=1")

    assert resolved_slow == ["resolved mode=0 vdd=3.3"]
    assert resolved_fast == ["resolved mode=1 vdd=3.3"]
    assert abs(slow["vdr_v"] - fast["vdr_v"]) > 0.05


def test_corner_supply_reaches_the_deck():
    resolved, _ = run_block("dda_open", "ss_hot_bcs", "mode=0")
    assert resolved == ["resolved mode=0 vdd=3"]


def test_unknown_corner_fails():
    result = subprocess.run([str(RUNNER), "dda_open", "typical"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
