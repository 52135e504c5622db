import sys

from guelo import blocks
from guelo import loopbench as lb
from guelo import model

TARGET = 1.0e9


def main():
    corner = lb.Corner.from_env()
    calibration = blocks.loop_gains(corner, TARGET)
    lines = [f"note: block figures from the schematic cells at this corner: the oscillator fit, the trim's gain code, "
             f"the pump's held currents and the PFD and pump's small-signal pulse current from "
             f"{len(blocks.GAIN_OFFSETS)} offsets near balance; every row below is the linearised loop model fed with "
             f"them at sigma = {model.SIGMA_FIXED * 1e12:g} ps"]
    lines += [f"{name} = {value:.6g}" for name, value in calibration.figures.items()]
    lines += model.fixed_sigma_rows(calibration.params)
    lines.append(f"cpu_ngspice_s = {calibration.cpu:.1f}")
    lines.append(f"cpu_s = {model.cpu_seconds():.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (lb.BenchError, ValueError, OSError, RuntimeError) as failure:
        print(f"loopgain bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
