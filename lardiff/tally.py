# ======================================================================
# tally.py  Pass count of a mismatch run
# ======================================================================

import argparse
import re
import sys
from pathlib import Path

from lardiff.errors import TallyError

PASS_LINE = re.compile(r"^pass = ([01])$")
SAMPLE_DIR = re.compile(r"_sample_(\d+)$")


def sample_folders(run_dir):
    """Sample folders of one signoff sim run, by sample number."""
    folders = {}
    for path in Path(run_dir).iterdir():
        match = SAMPLE_DIR.search(path.name)
        if path.is_dir() and match:
            number = int(match.group(1))
            if number in folders:
                raise TallyError(f"{run_dir}: sample {number} appears twice")
            folders[number] = path
    return folders


def sample_pass(folder):
    """The one pass figure that lardiff.mc printed for a sample."""
    log = folder / "post.log"
    if not log.is_file():
        raise TallyError(f"{folder}: no post.log")
    found = [PASS_LINE.match(line.strip()) for line in log.read_text().splitlines()
             if line.startswith("pass")]
    if len(found) != 1 or found[0] is None:
        raise TallyError(f"{log}: expected exactly one line 'pass = 0' or 'pass = 1'")
    return int(found[0].group(1))


def tally(run_dir, samples):
    """Number of passing samples among samples 1 to N."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise TallyError(f"{run_dir}: no such run folder")
    folders = sample_folders(run_dir)
    missing = [number for number in range(1, samples + 1) if number not in folders]
    if missing:
        raise TallyError(f"{run_dir}: samples {missing} are missing")
    extra = sorted(set(folders) - set(range(1, samples + 1)))
    if extra:
        raise TallyError(f"{run_dir}: samples {extra} were not expected")
    return sum(sample_pass(folders[number]) for number in range(1, samples + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lardiff.tally",
                                     description="Count the passing samples of a mismatch run.")
    parser.add_argument("run_dir", help="signoff sim's folder of the mc bench")
    parser.add_argument("--samples", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        passed = tally(args.run_dir, args.samples)
    except TallyError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    print(f"passed = {passed} of {args.samples}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
