"""Status of a main-job bench run from the table that `signoff sim` leaves: a missed row is printed and
passes, a row with no figure fails the job."""

import sys
from pathlib import Path

MEASURED = ("met", "missed")


def row_states(table):
    """(row, status) of every row of a signoff sim table.md; raises on a missing, empty or garbled table."""
    path = Path(table)
    if not path.is_file():
        raise ValueError(f"{path}: no table, so the bench did not run")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].rstrip().endswith("| Status |"):
        raise ValueError(f"{path}: no rows under a Status column")
    states = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or not cells[-1]:
            raise ValueError(f"{path}: garbled row '{line.strip()}'")
        states.append((cells[0], cells[-1]))
    return states


def unmeasured(states):
    return [(row, status) for row, status in states if not status.startswith(MEASURED)]


def main(tables):
    failed = False
    for table in tables:
        try:
            states = row_states(table)
        except ValueError as problem:
            print(f"main job: {problem}", file=sys.stderr)
            failed = True
            continue
        for row, status in states:
            if status.startswith("missed"):
                print(f"main job: missed, {row}: {status}")
        for row, status in unmeasured(states):
            print(f"main job: no figure, {row}: {status}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
