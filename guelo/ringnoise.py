"""Free-running ring phase noise with its bias, and the devices behind it, at one corner.

A design aid for the oscillator and bias cells (make ring-noise); the model bench prints the same figures
with its rows.
"""

import math
import sys

from guelo import blocks
from guelo import loopbench as lb
from guelo import model
from model import noise

TARGET = 1.0e9
OFFSETS = (1e5, 1e6)
LISTED = 15


def main():
    corner = lb.Corner.from_env()
    codes, cpu = lb.find_codes(corner, TARGET)
    isf, seconds = blocks.ring_isf(corner, codes.band, codes.fine, codes.measured_hz)
    cpu += seconds
    ring, seconds = blocks.ring_noise(corner, codes.band, codes.fine, isf)
    cpu += seconds
    figures = {"band": codes.band, "fine": codes.fine, "f_ring_mhz": codes.measured_hz / 1e6}
    for offset in OFFSETS:
        s_phi = noise.ring_phase_noise(ring, [offset])[0]
        figures[f"ring_pn_{offset / 1e3:g}khz_dbc"] = 10 * math.log10(s_phi / 2)
        print(f"note: largest shares at {offset / 1e3:g} kHz: {model.ring_contributors(ring, LISTED, offset)}")
    figures["cpu_s"] = cpu
    lb.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError) as failure:
        print(f"ring noise failed: {failure}", file=sys.stderr)
        sys.exit(1)
