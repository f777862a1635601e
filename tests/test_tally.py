# ======================================================================
# test_tally.py  Pass count of a mismatch run
# ======================================================================

import pytest

from lardiff.errors import TallyError
from lardiff.tally import main, tally


def write_run(root, passes, garbled=()):
    """Sample folders as signoff sim leaves them, one post.log each."""
    for number, value in enumerate(passes, start=1):
        folder = root / f"ss_cold_mode_0.0_vdd_3.0_sample_{number}"
        folder.mkdir()
        lines = ["gain = 1.99", "hd3_dbc = -90.1", "voc_f_mv = 0.2", "voc_2f_mv = 0.3"]
        lines.append("pass = garbled" if number in garbled else f"pass = {value}")
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    (root / "ss_cold_mode_0.0_vdd_3.0").mkdir()
    return root


# ----------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------

def test_known_count(tmp_path):
    run = write_run(tmp_path, [1] * 17 + [0] * 3)
    assert tally(run, 20) == 17


@pytest.mark.parametrize("passes", [[1, 0, 1, 1], [0, 1, 1, 1]])
def test_unequal_values_either_order(tmp_path, passes):
    run = write_run(tmp_path, passes)
    assert tally(run, 4) == 3


def test_main_prints_count(tmp_path, capsys):
    run = write_run(tmp_path, [1, 1, 0])
    assert main([str(run), "--samples", "3"]) == 0
    assert capsys.readouterr().out.strip() == "passed = 2 of 3"


# ----------------------------------------------------------------------
# Runs that cannot be counted
# ----------------------------------------------------------------------

def test_missing_sample_fails(tmp_path):
    run = write_run(tmp_path, [1] * 19)
    with pytest.raises(TallyError, match="missing"):
        tally(run, 20)
    assert main([str(run), "--samples", "20"]) == 1


def test_garbled_sample_fails(tmp_path):
    run = write_run(tmp_path, [1] * 20, garbled={7})
    with pytest.raises(TallyError, match="sample_7"):
        tally(run, 20)


def test_sample_without_post_log_fails(tmp_path):
    run = write_run(tmp_path, [1, 1])
    (run / "ss_cold_mode_0.0_vdd_3.0_sample_2" / "post.log").unlink()
    with pytest.raises(TallyError, match="no post.log"):
        tally(run, 2)


def test_missing_run_folder_fails(tmp_path):
    assert main([str(tmp_path / "absent")]) == 1
