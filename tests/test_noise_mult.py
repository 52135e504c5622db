import os
from pathlib import Path

import numpy as np
import pytest

from guelo import loopbench as lb

# The combined continuous models of the kit, as in the header that signoff writes for every bench
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FREQUENCIES = (1e3, 1e5, 1e7, 1e9)
UNITS = 5
TOLERANCE = 0.05
FLICKER_SPAN = 10.0

# Tail of a multiplied device line of build/cells/osc.spice as xschem writes it
TAIL = ("nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'"
        "\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={count} m={count}")

# device, width, length, gate, source, drain (V)
CASES = {
    "nfet": ("sky130_fd_pr__nfet_01v8", 1, 4, 0.7, 0.0, 0.9),
    "pfet": ("sky130_fd_pr__pfet_01v8", 1, 2, 0.6, 1.8, 0.9),
}
LAYOUTS = ("multiplied", "parallel", "single")


def device(name, drain, gate, source, model, width, length, count):
    return f"x{name} {drain} {gate} {source} {source} {model} L={length} W={width} " + TAIL.format(count=count)


def deck_lines(stem):
    """Each case as one instance of UNITS, UNITS instances of one and one instance of one, each with its own
    drain source. An output node reads that source's current at 1 V/A, and one .noise a layout writes its
    output noise."""
    lines = ["* Noise of multiplied and parallel kit transistors", f".lib {KIT_MODELS} tt", ".temp 27"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    plot = 0
    for case, (model, width, length, gate, source, drain) in CASES.items():
        lines += [f"vgate_{case} gate_{case} 0 dc {gate} ac 1", f"vsource_{case} source_{case} 0 {source}"]
        for layout in LAYOUTS:
            node = f"{case}_{layout}"
            lines += [f"vdrain_{node} drain_{node} 0 {drain}", f"hsense_{node} out_{node} 0 vdrain_{node} 1"]
            if layout == "parallel":
                lines += [device(f"{node}_{unit}", f"drain_{node}", f"gate_{case}", f"source_{case}", model,
                                 width, length, 1) for unit in range(UNITS)]
            else:
                lines.append(device(node, f"drain_{node}", f"gate_{case}", f"source_{case}", model, width, length,
                                    UNITS if layout == "multiplied" else 1))
            plot += 1
            control += [f"noise v(out_{node}) vgate_{case} dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
                        f"setplot noise{2 * plot - 1}", f"wrdata {stem}_{node}.txt onoise_spectrum"]
    return lines + control + [".endc", ".end"]


def read_density(path):
    """Output noise density (A^2/Hz) at FREQUENCIES from a wrdata file of frequency and onoise_spectrum."""
    rows = Path(path).read_text().splitlines()
    if len(rows) < 2 or rows[0].split() != ["frequency", "onoise_spectrum"]:
        raise lb.BenchError(f"{path} holds no noise spectrum")
    values = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    density = []
    for frequency in FREQUENCIES:
        match = np.flatnonzero(np.isclose(values[:, 0], frequency, rtol=1e-6))
        if len(match) != 1:
            raise lb.BenchError(f"{path} has no point at {frequency:g} Hz")
        density.append(values[match[0], 1] ** 2)
    return np.array(density)


@pytest.fixture(scope="module")
def densities(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("noise_mult")
    deck = workdir / "mult.sp"
    deck.write_text("\n".join(deck_lines("density")) + "\n")
    lb.run_ngspice(deck, workdir)
    return {(case, layout): read_density(workdir / f"density_{case}_{layout}.txt")
            for case in CASES for layout in LAYOUTS}


@pytest.mark.parametrize("case", CASES)
def test_multiplied_matches_parallel(densities, case):
    ratio = densities[case, "multiplied"] / densities[case, "parallel"]
    assert np.all(np.abs(ratio - 1) < TOLERANCE), f"{case} multiplied over parallel {ratio}"


@pytest.mark.parametrize("case", CASES)
def test_low_frequency_is_flicker(densities, case):
    for layout in LAYOUTS:
        span = densities[case, layout][0] / densities[case, layout][-1]
        assert span > FLICKER_SPAN, f"{case} {layout} 1 kHz over 1 GHz {span}"


@pytest.mark.parametrize("case", CASES)
def test_multiplied_is_units_times_single(densities, case):
    ratio = densities[case, "multiplied"] / densities[case, "single"] / UNITS
    assert np.all(np.abs(ratio - 1) < TOLERANCE), f"{case} multiplied over {UNITS} singles {ratio}"


def test_spectrum_without_points_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("frequency onoise_spectrum\n")
    with pytest.raises(lb.BenchError):
        read_density(path)
