"""Post step of the deck benches: prints cpu_s from the analysis time that ngspice's rusage wrote."""

import os
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def analysis_seconds(text):
    """The last 'Total analysis time' line of one ngspice log, which rusage prints as the total over every
    analysis of the run so far; raises when there is none."""
    values = [float(match) for match in PATTERN.findall(text)]
    if not values:
        raise ValueError("the log has no 'Total analysis time' line")
    if any(value < 0 for value in values):
        raise ValueError("negative analysis time")
    return values[-1]


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        seconds = analysis_seconds(log.read_text(errors="replace"))
    except (OSError, ValueError) as failure:
        print(f"cpu_s not found: {failure}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
