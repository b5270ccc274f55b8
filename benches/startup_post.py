"""Start-up figure from the codes read at each clock edge"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon import capture  # noqa: E402

SUPPLY_90_PERCENT = 9e-9
SETTLED_READS = 5


def row_code(levels, vdd):
    """Code of one read, or None where a level is garbled or a bit undecided."""
    try:
        bits = capture.logic_levels(levels[np.newaxis, :], vdd)[0]
    except ValueError:
        return None
    if not np.all(bits[capture.BITS :]):
        return None
    return int(bits[: capture.BITS] @ (2 ** np.arange(capture.BITS - 1, -1, -1)))


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = capture.read_rows(run_dir / "startup.txt")
    print(f"read {len(table)} clock edges from {run_dir}")

    # the settled code is the median of the last reads; the input may sit on a transition,
    # so a code one step from it is correct too
    codes = [row_code(row[1:], vdd) for row in table]
    last = codes[-SETTLED_READS:]
    if any(code is None for code in last):
        raise SystemExit(f"the code did not settle: {codes}")
    final = int(np.median(last))

    def correct(code):
        return code is not None and abs(code - final) <= 1

    if not all(correct(code) for code in last):
        raise SystemExit(f"the code did not settle: {codes}")

    # count edges after the supply reached 90% until every later code is right
    wrong = [index for index, code in enumerate(codes) if not correct(code)]
    first_good = wrong[-1] + 1 if wrong else 0
    edges_before = int(np.count_nonzero(table[:first_good, 0] > SUPPLY_90_PERCENT))
    print(f"codes: {codes}")
    print(f"settled_code = {final}")
    print(f"startup_cycles = {edges_before}")


if __name__ == "__main__":
    main()
