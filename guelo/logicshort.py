import os
import sys
from pathlib import Path

from guelo import logic
from guelo import logicbench as lb

# Cases of the logic bench that every calibration fault reaches: the whole cold start at each end and the
# middle of the ratios, and the start from reset through the power-on wait with a standby and a wake.
CASES = ("cold_n12", "cold_n16", "cold_n20", "power_on")


def run(workdir, rtl=lb.RTL):
    """(figures, notes, errors) of the short bench's cases, run as the logic bench runs them."""
    from model.params import typical

    lanes = logic.named_lanes(typical(), CASES)
    results = lb.run_plan(workdir, [spec for _, spec in lanes], logic.CASE_LIMIT, rtl=rtl)
    figures, notes, errors = {}, [], []
    listed = {case: reason for case, reason in logic.LISTED_MISSES.items() if case in CASES}
    logic.case_figures(logic.case_verdicts(lanes, results), listed, figures, notes, errors)
    return figures, notes, errors


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/logicshort"))
    workdir.mkdir(parents=True, exist_ok=True)
    figures, notes, errors = run(workdir)
    figures["cpu_s"] = lb.cpu_seconds()
    return logic.report("short logic bench", figures, notes, errors)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lb.BenchError, ValueError, OSError, KeyError) as failure:
        print(f"short logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
