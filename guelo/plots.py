"""Plots of the main job: oscillator tuning curves, the lock transient of the typical wake run and the phase noise
estimate by source, each written into doc/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from guelo import loopbench as lb  # noqa: E402
from guelo import measure  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"


def read_print_table(path, columns):
    """Rows 'index value value ...' of an ngspice print to a file; raises on a short or garbled table."""
    indices, rows = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].isdigit():
            if len(fields) != columns + 1:
                raise ValueError(f"{path}: row '{line.strip()}' does not have {columns} values")
            indices.append(int(fields[0]))
            rows.append([float(value) for value in fields[1:]])
    if not rows:
        raise ValueError(f"{path}: no table rows")
    if indices != list(range(indices[0], indices[0] + len(indices))):
        raise ValueError(f"{path}: table indices are not consecutive")
    return np.array(rows)


def tuning_curves(sweep, out):
    table = read_print_table(sweep, 2)
    bands = np.arange(len(table))
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(bands, table[:, 0], ".-", label="fine 0")
    axis.plot(bands, table[:, 1], ".-", label="fine 1023")
    axis.axhspan(600, 1000, color="0.9", label="output range")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Oscillator bands, schematic, tt (bench osc)")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def lock_transient(transistor, settling, out, vdd=1.8, t_wake=0.0, t_run_wake=None):
    """Phase error, fine code and gear of the wake: the all-transistor run, whose wake comes at t_run_wake
    (t_wake when not given), and the settling run."""
    figure, axes = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)
    for wave, label, style, wake_at in ((settling, "settling run (behavioural osc, outbuf, div)", "-", t_wake),
                                        (transistor, "all-transistor run", "-",
                                         t_wake if t_run_wake is None else t_run_wake)):
        run = lb.read_loop(wave, vdd)
        data = run["data"]
        ref, errors, _ = lb.loop_errors(run, wake_at)
        t = (data["time"] - wake_at) * 1e6
        axes[0].plot((ref - wake_at) * 1e6, errors * 1e12, ".", markersize=3, label=label)
        axes[1].plot(t, data["v(finecode)"], style, label=label)
        axes[2].plot(t, data["v(gear)"] / vdd, style, label=f"gear, {label}")
        if wave == settling:
            axes[2].plot(t, data["v(locked)"] / vdd, "--", label="locked, settling run")
    axes[0].axhline(200, color="0.6", linestyle="--")
    axes[0].axhline(-200, color="0.6", linestyle="--")
    axes[0].set_ylabel("phase error (ps)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("fine code")
    axes[2].set_ylabel("1 = tracking, locked")
    axes[2].set_xlabel("time after wake (us)")
    axes[2].legend(fontsize=7, loc="lower right")
    axes[0].set_title("Wake from standby, schematic, tt (bench wake)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def phase_noise(spectra, out):
    """Free-running and closed-loop phase noise by source from the model_noise.json that the model bench writes."""
    import json
    data = json.loads(Path(spectra).read_text())
    frequency = np.array(data["frequency"])
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, values in data["free"].items():
        axis.semilogx(frequency, 10 * np.log10(np.array(values) / 2), "--", linewidth=1, label=f"{name}, free")
    total = sum(np.array(values) for values in data["output"].values())
    axis.semilogx(frequency, 10 * np.log10(total / 2), "k-", linewidth=2, label="output, closed loop")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise estimate at {data['f_out'] / 1e9:.1f} GHz, schematic, {data['corner']} (bench model)",
                   fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(build):
    build = Path(build)
    tuning_curves(build / "guelo.sim.osc/spec/osc/tt/osc_sweep.txt", DOC / "tuning_curves.png")
    from guelo.wake import RUN_WAKE, T_WAKE
    folder = build / "guelo.sim.wake/spec/wake/tt"
    lock_transient(folder / "transistor.dat", folder / "settling.dat", DOC / "lock_transient.png", t_wake=T_WAKE,
                   t_run_wake=RUN_WAKE)
    phase_noise(build / "guelo.sim.model/spec/model/tt/model_noise.json", DOC / "phase_noise.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
