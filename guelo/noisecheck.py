"""Check of the ring's impulse sensitivity against a white current of known density into the kicked node.

trnoise cannot be seeded, so this runs outside CI (make noise-check) and its result goes in the model notes.
"""

import sys

from guelo import blocks
from guelo import loopbench as lb

TARGET = 1.0e9


def main():
    corner = lb.Corner.from_env()
    codes, cpu = lb.find_codes(corner, TARGET)
    isf, seconds = blocks.ring_isf(corner, codes.band, codes.fine, codes.measured_hz)
    cpu += seconds
    result, seconds = blocks.white_noise_check(corner, codes.band, codes.fine, isf)
    cpu += seconds
    lb.print_figures({
        "band": codes.band,
        "fine": codes.fine,
        "isf_linearity": isf["linearity"],
        "check_density_a2hz": result["density"],
        "check_measured_ps": result["measured"] * 1e12,
        "check_predicted_ps": result["predicted"] * 1e12,
        "check_ratio": result["predicted"] / result["measured"],
        "cpu_s": cpu,
    })


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError) as failure:
        print(f"noise check failed: {failure}", file=sys.stderr)
        sys.exit(1)
