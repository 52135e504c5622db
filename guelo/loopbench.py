"""Whole-loop transistor runs: code search on the oscillator, deck writing and ngspice control."""

import os
import re
import resource
import select
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from guelo import measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build/cosim/guelo_ctrl_cosim.so"
ANALOG_TOP = ROOT / "netlist/guelo_analog.spice"
SETTLING_TOP = ROOT / "benches/settling_top.spice"

F_REF = 50e6
T_REF = 1 / F_REF
# A ring period that is a whole number of largest steps locks to the step grid: with 20 ps steps the ring at
# band 20 read exactly 1000.000 MHz at fine 751 and at fine 764 alike, so the loop could not move it. 19 ps
# puts no whole number of steps near the 1.0 GHz target.
MAX_STEP = 19e-12
SETTLING_STEP = 100e-12
RUNNING_AT = 1e-9          # the bench enables a running loop's ring, divider and pump
SEARCH_TOLERANCE = 2e-3


class BenchError(RuntimeError):
    """A simulation or measurement that could not give a figure."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_env(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                workdir=Path(os.environ["SIGNOFF_DIR"]),
            )
        except KeyError as missing:
            raise BenchError(f"signoff variable {missing} is not set") from None


@dataclass
class Codes:
    band: int
    fine: int
    gain: int = 0
    n: int = 20
    measured_hz: float = 0.0
    history: list = field(default_factory=list)


def bits(name, value, width):
    return [(f"{name}{index}", (value >> index) & 1) for index in range(width)]


# OSCILLATOR CODE LINES
# The band bits and the fine DAC's lower segment steer their units between vb and the dump with a
# pair of lines. The fine code's upper four bits pick one of three lines for each of 16 units: on
# (units below the code), sel (the unit that feeds the lower segment) and off (units above it).
FINE_UNITS = 16
FINE_LOW_BITS = 6


def osc_lines(band, fine):
    """Every code line of the osc in its port order, with its level (0 or 1), as the logic drives them."""
    if not (0 <= band < 64 and 0 <= fine < 1024):
        raise ValueError(f"codes out of range: band {band}, fine {fine}")
    upper, low = fine >> FINE_LOW_BITS, fine & ((1 << FINE_LOW_BITS) - 1)
    band_bits = bits("band", band, 6)
    low_bits = bits("fine", low, FINE_LOW_BITS)
    return (band_bits + [(name.replace("band", "bandn"), 1 - level) for name, level in band_bits]
            + low_bits + [(name.replace("fine", "finen"), 1 - level) for name, level in low_bits]
            + [(f"fon{unit}", int(unit < upper)) for unit in range(FINE_UNITS - 1)]
            + [(f"foff{unit}", int(unit > upper)) for unit in range(1, FINE_UNITS)]
            + [(f"fsel{unit}", int(unit == upper)) for unit in range(FINE_UNITS)])


OSC_CODE_PORTS = [name for name, _ in osc_lines(0, 0)]


def continued(words, per_line=16):
    """Continuation lines of an element, per_line words each."""
    return [f"+ {' '.join(words[start:start + per_line])}" for start in range(0, len(words), per_line)]


def osc_instance(name, head, tail, per_line=16):
    """An osc instance line with every code port between head and tail, folded for ngspice."""
    ports = head.split() + OSC_CODE_PORTS + tail.split()
    return [f"{name} {' '.join(ports[:per_line])}"] + continued(ports[per_line:], per_line)


def vector(names):
    """Names of an XSPICE vector port, bracketed."""
    return [f"[{names[0]}"] + names[1:-1] + [f"{names[-1]}]"] if len(names) > 1 else [f"[{names[0]}]"]


def osc_sources(band, fine, vdd, prefix="v"):
    """A DC source on every code line of the osc."""
    return [f"{prefix}{port} {port} 0 {vdd if level else 0}" for port, level in osc_lines(band, fine)]


# NGSPICE

# The kit's poly resistor model overflows a power while gmin stepping searches the operating
# point; ngspice prints it as an error and goes on to converge, so it fails a run only when no
# analysis finished.
BENIGN = re.compile(r"Error: \S+, \S+ out of range for \^")

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


def log_failures(text):
    """Lines of an ngspice log that void its run. A transient halted by the deck's own stop condition
    counts as finished."""
    fatal = [line for line in text.splitlines()
             if (re.match(r"\s*(Error|ERROR)\b", line) and not BENIGN.search(line))
             or "simulation(s) aborted" in line or "Timestep too small" in line
             or "Cannot open shared library" in line or "failed to load" in line]
    planned_stop = "condition met: stop" in text and "tran simulation interrupted" in text
    if "No. of Data Rows" not in text and not planned_stop:
        fatal.append("no analysis finished")
    return fatal


def run_ngspice(deck, workdir):
    """Run one deck in batch mode; return the child's CPU seconds."""
    log = Path(workdir) / (Path(deck).stem + ".log")
    # the kit's models need HSPICE compatibility, as in signoff's own deck runs
    (Path(workdir) / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=output,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    fatal = log_failures(log.read_text(errors="replace"))
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): {fatal[:3]}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def deck_head(corner, title):
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ANALOG_TOP}",
        f".include {KIT_CELLS}",
        ".option method=trap klu",
    ]


# OSCILLATOR CODE SEARCH

RING_LOAD = 3e-15          # divider clock input of the top, on clk_out beside the 50 fF

# QUICK START
# A fit run starts from the operating point with en high, where the DAC gates and vb already sit at their
# running values, and a 0.6 fC kick between the ring outputs sets it going, as the osc bench's jobs do. The
# frequency is read from the ring's own outputs, because the outbuf's coupling nodes start up to 0.2 V from
# their running level and move clk_out's edges by about 1 ps a period while they settle. From RUN[1] to
# RUN[0] the reading lay within 0.03% of the ring's frequency 100 ns on, at tt and ss.
RUN = (12e-9, 4e-9)        # stop, start of the edges read
READ_EDGES = 3             # a slower ring runs again, long enough for this many edges after RUN[1]
KICK = "ikick outn outp pwl(0 0 10p 20u 30p 20u 40p 0)"
SESSION_TIMEOUT = 600      # s of silence before a session is given up


# Gmin stepping can land on a false operating point of the VCR (s2 at tens of volts, pd below ground) in
# which the ring runs at its band 63 rate; the nodeset keeps Newton near the real one, as in the osc bench.
def osc_nodeset(path="xosc."):
    return f".nodeset v({path}s1)=0.4 v({path}s2)=0.4 v({path}pd)=0.8"


def ring_deck(corner, band, fine, vprop="0", running=False):
    """Bias, osc and outbuf with vprop held by a source; vprop is an offset from vcm or a PWL of offsets. The
    ring wakes from standby 1 ns into the run, or with running set starts from its operating point with en
    high and a kick."""
    vdd = corner.vdd
    lines = deck_head(corner, "* Guelo oscillator at fixed codes")
    lines += [
        f"vdda vdda 0 {vdd}",
        f"ven osc_en 0 {vdd}" if running else f"ven osc_en 0 pwl(0 0 1n 0 1.05n {vdd})",
        "xbias vdda 0 ibias_osc ibias_pump ibias_lsi vcm bias",
        "rpump vdda ibias_pump 100k",
        "rlsi vdda ibias_lsi 100k",
        "evprop vprop vcm vset 0 1",
        f"vset vset 0 {vprop}",
        *osc_instance("xosc", "vprop vcm ibias_osc", "osc_en osc_en outp outn vdda 0 osc"),
        "xoutbuf outp outn osc_en clk_out vdda 0 outbuf",
        f"cdiv clk_out 0 {RING_LOAD}",
        "cclk clk_out 0 50f",
        osc_nodeset(),
    ]
    if running:
        lines.append(KICK)
    return lines + osc_sources(band, fine, vdd)


def ring_edges(corner, band, fine, name, vprop=0.0, t_stop=None):
    """Rising crossings of outp - outn from a quick-start run of ring_deck, and the CPU seconds."""
    workdir = corner.workdir
    deck, wave = workdir / f"{name}.sp", workdir / f"{name}.dat"
    lines = ring_deck(corner, band, fine, vprop, running=True)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"tran 10p {t_stop or RUN[0]:.4e} 0 {MAX_STEP}", f"wrdata {wave} v(outp) v(outn)", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    cpu = run_ngspice(deck, workdir)
    data = measure.read_wrdata(wave)
    return measure.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, "rise"), cpu


def edge_frequency(edges, t_from, least=8):
    edges = edges[edges > t_from]
    if len(edges) < least:
        raise BenchError(f"the ring gave {len(edges)} rising edges after {t_from * 1e9:.0f} ns")
    return 1 / np.polyfit(np.arange(len(edges)), edges, 1)[0]


def ring_frequency(corner, band, fine, name, vprop=0.0):
    """Ring frequency from RUN[1] to the end of a quick-start run, and the CPU seconds."""
    return read_frequency(lambda t_stop: ring_edges(corner, band, fine, name, vprop, t_stop), band, fine)


def read_frequency(run, band, fine):
    """Frequency from RUN[1] on of run(t_stop) -> (edges, CPU seconds), and the CPU seconds. A ring too slow
    to give READ_EDGES edges by RUN[0] runs again, long enough for them at the period of its last two edges."""
    edges, cpu = run(RUN[0])
    if np.count_nonzero(edges > RUN[1]) < READ_EDGES:
        if edges.size < 2:
            raise BenchError(f"the ring at band {band}, fine {fine} gave {edges.size} rising edges in "
                             f"{RUN[0] * 1e9:.0f} ns")
        period = edges[-1] - edges[-2]
        edges, seconds = run(RUN[1] + (READ_EDGES + 0.5) * period)
        cpu += seconds
    return edge_frequency(edges, RUN[1], READ_EDGES), cpu


class RingSession:
    """ngspice in pipe mode on one quick-start ring deck, run at one set of codes and vprop after another, which
    saves the 2 s that loading the deck costs each batch run. A command ends when the prompt of the echo sent
    after it appears, and every run must finish its transient to its stop time."""

    def __init__(self, corner, name):
        self.workdir = Path(corner.workdir)
        self.vdd = corner.vdd
        self.name = name
        self.count = 0
        self.codes = None
        self.stepped = False
        deck = self.workdir / f"{name}.sp"
        deck.write_text("\n".join(ring_deck(corner, 0, 512, 0.0, running=True) + [".end"]) + "\n")
        (self.workdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        self.log = (self.workdir / f"{name}.log").open("w")
        self.charged = 0.0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        text = self.command([f"source {deck.name}", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"])
        if re.search(r"^\s*(Error|ERROR)\b", text, re.M) or not re.search(r"^Circuit: ", text, re.M):
            self.close()
            raise BenchError(f"ngspice could not load {deck}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close()

    def process_cpu(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def command(self, lines, timeout=SESSION_TIMEOUT):
        token = f"done{self.count}"
        self.count += 1
        self.process.stdin.write(("\n".join(lines + [f"echo {token}"]) + "\n").encode())
        self.process.stdin.flush()
        output, prompt = b"", f"-> echo {token}".encode()
        while prompt not in output:
            ready, _, _ = select.select([self.process.stdout], [], [], timeout)
            chunk = os.read(self.process.stdout.fileno(), 65536) if ready else b""
            if not chunk:
                self.log.write(output.decode(errors="replace"))
                self.process.kill()
                raise BenchError(f"ngspice session {self.name} " + ("ended" if ready else f"gave nothing for {timeout} s")
                                 + f" during {lines[-1] if lines else 'start-up'}")
            output += chunk
        text = output.decode(errors="replace")
        self.log.write(text)
        return text

    def runs(self, band, fine, plan):
        """Rising crossings of outp - outn for each (vprop, t_stop) of plan at the codes, and the CPU seconds.
        vprop is an offset (V) or a list of (time, offset) points; no level may follow a list, because a PWL on
        vset overrides every later dc alter."""
        edges = []
        for vprop, t_stop in plan:
            wave = self.workdir / f"{self.name}_{self.count}.dat"
            wave.unlink(missing_ok=True)
            lines = [f"alter v{port} dc = {level}" for port, level in self.code_levels(band, fine)]
            if isinstance(vprop, (list, tuple)):
                lines.append(f"alter @vset[pwl] = [ {' '.join(f'{t:.6g} {v:.6g}' for t, v in vprop)} ]")
                self.stepped = True
            elif self.stepped:
                raise ValueError("a level of vprop after a PWL, which overrides every later dc alter")
            else:
                lines.append(f"alter vset dc = {vprop}")
            stop = f"{t_stop:.4e}"
            lines += [f"tran 10p {stop} 0 {MAX_STEP}", f"wrdata {wave.name} v(outp) v(outn)", "destroy all"]
            fatal = log_failures(self.command(lines))
            data = measure.read_wrdata(wave) if wave.exists() and not fatal else None
            if data is None or data["time"][-1] < float(stop) * (1 - 1e-9):
                raise BenchError(f"ngspice session {self.name} failed at band {band}, fine {fine}: {fatal[:3]}")
            edges.append(measure.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, "rise"))
        spent = self.process_cpu() - self.charged
        self.charged += spent
        return edges, spent

    def code_levels(self, band, fine):
        """(port, level) of every code line that differs from the last run's."""
        lines = [(port, self.vdd if level else 0) for port, level in osc_lines(band, fine)]
        changed = [line for line in lines if self.codes is None or line not in self.codes]
        self.codes = lines
        return changed

    def frequency(self, band, fine, vprop=0.0):
        """Ring frequency at the codes as ring_frequency reads it, and the CPU seconds."""
        def run(t_stop):
            (edges,), cpu = self.runs(band, fine, [(vprop, t_stop)])
            return edges, cpu
        return read_frequency(run, band, fine)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.communicate(b"quit\n", timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def open_loop_frequency(corner, band, fine, tag="f"):
    """Ring frequency at fixed codes with vprop at vcm, and the CPU seconds."""
    return ring_frequency(corner, band, fine, f"{tag}_ring_b{band}_f{fine}")


def bracket_guess(bands, target_hz):
    """Band interpolated between the highest band below the target and the lowest at or above it, from
    {band: Hz}; the end band when the target lies beyond it."""
    below = [band for band, hz in bands.items() if hz < target_hz]
    above = [band for band, hz in bands.items() if hz >= target_hz]
    if not above:
        return max(below)
    if not below:
        return min(above)
    low, high = max(below), min(above)
    if high < low:
        raise BenchError(f"band {high} runs at or above the target and band {low} below it")
    share = (target_hz - bands[low]) / (bands[high] - bands[low])
    return int(round(low + (high - low) * share))


def secant(points, target_hz):
    """Next fine code from the two measured points nearest the target."""
    (x0, f0), (x1, f1) = sorted(points, key=lambda p: abs(p[1] - target_hz))[:2]
    if f1 == f0:
        return None
    return int(max(0, min(1023, round(x0 + (target_hz - f0) * (x1 - x0) / (f1 - f0)))))


def find_codes(corner, target_hz, gain=0, session=None):
    """Band at fine 512 by interpolation inside the closest bracket of the target and a walk, and fine by one
    secant step, on bias, osc and outbuf, in a RingSession when one is given; returns the codes (measured_hz
    interpolated at the fine code) and the CPU seconds. The fit around these codes refines the fine code."""
    cpu_total = 0.0
    cache = {}

    def freq(band, fine):
        nonlocal cpu_total
        if (band, fine) not in cache:
            if session is None:
                value, cpu = open_loop_frequency(corner, band, fine, "search")
            else:
                value, cpu = session.frequency(band, fine)
            cpu_total += cpu
            cache[(band, fine)] = value
        return cache[(band, fine)]

    bottom, top = freq(0, 512), freq(63, 512)
    if top <= bottom:
        raise BenchError(f"band 63 ({top / 1e6:.1f} MHz) does not run above band 0 ({bottom / 1e6:.1f} MHz)")

    # The band curve bends, so each guess interpolates between the closest bands below and above the target
    # measured so far; a secant through the last two guesses overshot on the bent curve.
    band = bracket_guess({0: bottom, 63: top}, target_hz)
    while (band, 512) not in cache:
        freq(band, 512)
        band = bracket_guess({b: hz for (b, fine), hz in cache.items() if fine == 512}, target_hz)
    step = 1 if freq(band, 512) < target_hz else -1
    while 0 <= band + step <= 63 and (freq(band + step, 512) < target_hz) == (step > 0):
        band += step
    if 0 <= band + step <= 63:
        band = min((band, band + step), key=lambda b: abs(freq(b, 512) - target_hz))

    ring = [(512, freq(band, 512))]
    other = 0 if ring[0][1] > target_hz else 1023
    ring.append((other, freq(band, other)))
    fine = secant(ring, target_hz)
    measured = np.interp(fine, *zip(*sorted(ring)))
    if abs(measured / target_hz - 1) > SEARCH_TOLERANCE:
        raise BenchError(f"no code reaches {target_hz / 1e6:.1f} MHz: best {measured / 1e6:.2f} MHz "
                         f"at band {band} fine {fine}")
    return Codes(band=band, fine=fine, gain=gain, measured_hz=measured,
                 history=sorted(cache.items())), cpu_total


# CLOSED LOOP

# Co-simulation vectors in deck order: d_cosim maps the first node to the top bit (tb/guelo_ctrl_cosim.sv),
# and the outputs list dout and then dline
COSIM_INPUTS = (["ref_d", "late_d", "gear_d", "fdiv_d", "rst_n", "enable", "standby", "load"]
                + [f"band_in{i}" for i in reversed(range(6))] + [f"fine_in{i}" for i in reversed(range(10))]
                + [f"gain_in{i}" for i in reversed(range(3))] + [f"n_in{i}" for i in reversed(range(5))])
COSIM_LINES = ([f"bandn{i}" for i in reversed(range(6))] + [f"finen{i}" for i in reversed(range(6))]
               + [f"fon{unit}" for unit in reversed(range(15))] + [f"foff{unit}" for unit in reversed(range(1, 16))]
               + [f"fsel{unit}" for unit in reversed(range(16))])
COSIM_OUTPUTS = (["filter_on_d", "osc_en_d", "div_en_d", "pump_en_d", "div_restart_d", "pfd_rst_d",
                  "lsi_preset_acq_d", "force_up_d", "force_dn_d", "locked_d", "gear_sync_d", "fine_limit_d"]
                 + [f"band{i}_d" for i in reversed(range(6))] + [f"fine{i}_d" for i in reversed(range(10))]
                 + [f"gain{i}_d" for i in reversed(range(3))] + [f"n{i}_d" for i in reversed(range(5))]
                 + [f"{name}_d" for name in COSIM_LINES])
# Lines into the analog top in its port order after ref, and the upper fine bits that only the settling
# top's behavioural oscillator reads
ANALOG_CONTROLS = (["osc_en", "div_en", "pump_en", "div_restart", "pfd_rst", "lsi_preset_acq",
                    "force_up", "force_dn", "filter_on"]
                   + OSC_CODE_PORTS + [f"gain{i}" for i in range(3)] + [f"n{i}" for i in range(5)])
FINE_UPPER = [f"fine{i}" for i in range(FINE_LOW_BITS, 10)]
STATUS = ["locked", "gear_sync", "fine_limit"]


# Counting reference edges from the rise of rst_n, the logic's reset synchroniser releases on the second, its
# wrapper writes CODES on the third, FINE on the fourth and CTRL on the fifth, and the power-on wait holds every
# wake until the 50th edge after the release. Every closed-loop deck carries the logic through these edges in a
# burst of edges BURST_PERIOD apart while the loop is still open, so the runs spend no reference cycles on them.
RELEASE_EDGE = 2
CODES_EDGE = 4
POWER_ON_WAIT = 50
WAKE_EDGE = RELEASE_EDGE + POWER_ON_WAIT
BURST_PERIOD = 0.5e-9

# A run that wakes from standby has the burst end one edge before the wait does, at 30 ns, and standby falls
# 7 ns before the edge at 90 ns, once the logic holds its codes, so the analog blocks keep the 90 ns of standby
# before the wake that the wake run needs (loop notes).
STANDBY_FIRST_EDGE = 5e-9
STANDBY_BURST = WAKE_EDGE - 1
STANDBY_WAKE_EDGE = 90e-9
T_WAKE = STANDBY_WAKE_EDGE - 7e-9


def reference_edges(t_stop, first=10e-9, burst=0, burst_period=BURST_PERIOD):
    """Rising edges of the reference: burst edges burst_period apart from first, then one every T_REF.

    A burst carries the logic through its reset release and register writes in a few ns while the loop is
    still open, so the transistor runs spend no reference cycles on them."""
    edges = [first + burst_period * index for index in range(burst)]
    t = edges[-1] + T_REF if edges else first
    while t < t_stop:
        edges.append(t)
        t += T_REF
    return np.array(edges)


def reference_pwl(vdd, t_stop, shifts=(), edge=100e-12, first=10e-9, burst=0, burst_period=BURST_PERIOD):
    """Reference square wave on reference_edges; each (t_from, delay) of shifts delays every edge due at or
    after t_from."""
    points = [(0.0, 0.0)]
    edges = reference_edges(t_stop, first, burst, burst_period)
    for index, t in enumerate(edges):
        rise = t + sum(delay for t_from, delay in shifts if t >= t_from)
        high = (burst_period if index < burst else T_REF) / 2
        points += [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]
    points = [p for p in points if p[0] <= t_stop]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise BenchError("reference shifts overlap its edges")
    body = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"vrefsrc refsrc 0 pwl({body})"


# Lines that reach the behavioural oscillator and divider of the settling run, and the oscillator code lines
# that reach no block there, which the bridges may drive directly because no transistor block sits on them.
MODEL_CONTROLS = {"osc_en", "div_en", "div_restart", "filter_on"} | set(OSC_CODE_PORTS) | set(FINE_UPPER) \
    | {f"n{i}" for i in range(5)}

# Lines that the bench drives in place of the logic for a loop that has been running
RUNNING_LINES = ("osc_en", "div_en", "pump_en")

# LSI state at 1% pulse duty, the tracking end, for runs that start in lock
LSI_TRACKING = {"va": 0.2, "m": 1.0, "s": 0.0}
# LSI filter after a long preset to acquisition, as a share of the supply, for runs that start a few ns
# before the wake
LSI_PRESET_VA = 0.551

LOOP_VECTORS = ["v(ref)", "v(fdiv)", "v(clk_out)", "v(gear)", "v(locked)", "v(gear_sync)", "v(fine_limit)",
                "v(finecode)", "v(xtop.vprop)", "v(up)", "v(dn)", "i(vdda)"]

CODE_LINES = set(OSC_CODE_PORTS) | {f"gain{i}" for i in range(3)} | {f"n{i}" for i in range(5)}


def fine_probe(vdd, binary):
    """The fine code as the oscillator reads it: from the binary bits for the behavioural oscillator, or from
    the lower bits and the count of units on for the transistor one."""
    high = f"> {vdd / 2:.3f})"
    if binary:
        terms = [f"{2 ** i} * (v(fine{i}) {high}" for i in range(10)]
    else:
        terms = ([f"{2 ** i} * (v(fine{i}) {high}" for i in range(FINE_LOW_BITS)]
                 + [f"{2 ** FINE_LOW_BITS} * (v(fon{unit}) {high}" for unit in range(FINE_UNITS - 1)])
    return [f"bfinecode finecode 0 v = {terms[0]}"] + continued(["+ " + term for term in terms[1:]], 4)


# LINES HELD DC
# In the transistor decks only the osc code lines that the fine code moves when it crosses one segment boundary
# either way from the held code leave the logic through kit buffers. The other osc code lines, the gain and
# ratio codes and the trim's forcing lines hold still in every run and are held DC at their held levels, and
# the logic's outputs for them are printed as an event table that the bench checks.

def changing_lines(fine):
    """Osc code lines that can change in a run from the held fine code, in port order: the lower six bits and
    their complements, and the unit lines that a crossing of either boundary of the held code's segment moves."""
    if not 0 <= fine < 1024:
        raise ValueError(f"fine code out of range: {fine}")
    start = fine >> FINE_LOW_BITS << FINE_LOW_BITS
    moving = {f"{name}{bit}" for name in ("fine", "finen") for bit in range(FINE_LOW_BITS)}
    for inside, outside in ((start, start - 1), (start + 63, start + 64)):
        if 0 <= outside < 1024:
            moving |= {name for (name, before), (_, after) in zip(osc_lines(0, inside), osc_lines(0, outside))
                       if before != after}
    return [name for name in OSC_CODE_PORTS if name in moving]


def still_levels(codes, behavioural=False):
    """The lines held DC in a transistor deck, with their held levels (0 or 1). In the settling deck
    (behavioural) only the gain code and the forcing lines into the transistor pump are held, because the
    other code lines reach the behavioural oscillator and divider straight from the bridge."""
    forcing = [("force_up", 0), ("force_dn", 0)]
    if behavioural:
        return dict(bits("gain", codes.gain, 3) + forcing)
    moving = set(changing_lines(codes.fine))
    still = {name: level for name, level in osc_lines(codes.band, codes.fine) if name not in moving}
    still.update(bits("gain", codes.gain, 3) + bits("n", codes.n, 5) + forcing)
    # The filter stays in from the first time the loop closes, so a deck of a calibrated loop holds it in from
    # the operating point. A logic that starts from reset raises it only at the wake, and an operating point
    # with the bypass on would start nd at the start-up copy's level, up to 0.2% off the main pair's.
    still["filter_on"] = 1
    return still


def codes_loaded_at(t_stop, first_edge, burst, burst_period):
    """Time by which the logic has loaded the held codes: 3 ns after the reference edge that writes FINE."""
    return reference_edges(t_stop, first_edge, burst, burst_period)[CODES_EDGE - 1] + 3e-9


def wake_edge_at(t_stop, t_wake, first_edge, burst, burst_period):
    """The reference edge on which the logic wakes: the first after the standby fall (t_wake) from the edge
    that ends the power-on wait on."""
    edges = reference_edges(t_stop, first_edge, burst, burst_period)[WAKE_EDGE - 1:]
    later = edges[edges > t_wake]
    if later.size == 0:
        raise BenchError(f"no wake edge before {t_stop * 1e9:.1f} ns")
    return float(later[0])


def still_checked_from(t_stop, t_wake, first_edge, burst, burst_period):
    """Time from which the logic's outputs for the lines held DC must equal their held levels: 3 ns after the
    later of the FINE write and the wake edge, because a CTRL write in standby stores n and the logic drives it
    to the divider only at the wake, while the deck holds n at its level from the operating point on, as after
    a long standby."""
    return max(codes_loaded_at(t_stop, first_edge, burst, burst_period),
               wake_edge_at(t_stop, t_wake, first_edge, burst, burst_period) + 3e-9)


def still_table(wave):
    return Path(wave).with_name(Path(wave).stem + "_still.txt")


def read_event_table(path):
    """Node names and rows (time, values) of an ngspice eprint table; each value is 0, 1 or U."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise BenchError(f"no event table: {failure}") from None
    lines = [line.strip() for line in text.splitlines()]
    if "Time or Step" not in lines:
        raise BenchError(f"{path}: no eprint header")
    index = lines.index("Time or Step") + 1
    names = []
    while index < len(lines) and lines[index]:
        names.append(lines[index])
        index += 1
    rows = []
    for line in lines[index:]:
        if line.startswith("****"):
            break
        if not line:
            continue
        words = line.split()
        if len(words) != len(names) + 1 or not all(re.fullmatch(r"[01U][srzu]", word) for word in words[1:]):
            raise BenchError(f"{path}: garbled row {line[:80]!r}")
        try:
            time = float(words[0])
        except ValueError:
            raise BenchError(f"{path}: garbled time in {line[:80]!r}") from None
        rows.append((time, [word[0] for word in words[1:]]))
    if not names or not rows:
        raise BenchError(f"{path}: no nodes or no rows")
    return names, rows


def moved_still_lines(table, levels, t_loaded):
    """Lines of levels (name: held level) whose logic output, node NAME_l in the event table, differed from the
    held level at t_loaded or at any event after it."""
    names, rows = read_event_table(table)
    missing = [name for name in levels if f"{name}_l" not in names]
    if missing:
        raise BenchError(f"{table}: no event data for {', '.join(missing)}")
    if rows[0][0] > t_loaded:
        raise BenchError(f"{table}: no value before {t_loaded * 1e9:.1f} ns")
    start = max(index for index, (time, _) in enumerate(rows) if time <= t_loaded)
    moved = []
    for name, level in levels.items():
        column = names.index(f"{name}_l")
        if any(values[column] != str(level) for _, values in rows[start:]):
            moved.append(name)
    return moved


def closed_loop_deck(corner, codes, path, wave, t_stop, t_wake, shifts=(), model=None, lsi_tracking=False,
                     open_loop=False, first_edge=STANDBY_FIRST_EDGE, running=False, lock_hold=None,
                     burst=STANDBY_BURST, burst_period=BURST_PERIOD, hold_on="locked", lsi_preset=False,
                     settling_step=SETTLING_STEP):
    """Whole loop with guelo_ctrl co-simulated: the analog top on transistors, or with a fitted model
    (settling.Model) the settling top, whose oscillator, outbuf and divider are behavioural.

    With lsi_tracking the bench holds the LSI preset low and starts its filter and latches in the
    tracking state, as a loop that has been in lock, in place of the logic's preset at wake. With open_loop
    the bench holds the PFD in reset, so the ring runs at its codes with the logic and the divider
    working as in the closed loop. A t_wake of 0 starts the logic awake, so it loads the codes and wakes
    the analog blocks on the same reference edge. With running the bench enables the ring, divider and pump
    1 ns into the run, as in a loop that has been running, and the logic restarts the divider and releases
    the PFD as usual. Every transistor deck holds the oscillator's reference filter in. With lock_hold the
    run stops once the status line hold_on (locked, or gear_sync), or the LSI's gear as the bench samples it
    (gear), has stayed high for that long. With lsi_preset the LSI filter starts at the level a long preset
    leaves, for runs that start a few ns before the wake. settling_step is the settling run's largest step.
    The reference starts with a burst of `burst` edges from first_edge (see WAKE_EDGE)."""
    vdd = corner.vdd
    kit = "vssd vssd vddd vddd"
    if model is None:
        lines = deck_head(corner, "* Guelo closed loop on transistors with co-simulated logic")
        top, max_step, direct, upper = "guelo_analog", MAX_STEP, set(), []
        still = still_levels(codes)
    else:
        lines = deck_head(corner, "* Guelo settling run: behavioural oscillator and divider, co-simulated logic")
        lines += model.param_lines(vdd, corner.name) + [f".include {SETTLING_TOP}"]
        top, max_step, direct, upper = "guelo_settling", settling_step, MODEL_CONTROLS, FINE_UPPER
        still = still_levels(codes, behavioural=True)
    controls = ANALOG_CONTROLS + upper
    preset = "lsi_preset_bench" if lsi_tracking else "lsi_preset_acq"
    reset = "pfd_rst_bench" if open_loop else "pfd_rst"
    enables = "osc_en_bench div_en_bench pump_en_bench" if running else "osc_en div_en pump_en"
    lines += [
        "* SUPPLIES: analog blocks and divider on vdda, logic-side kit cells on vddd",
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        "vssd vssd 0 0",
        "",
        "* REFERENCE through a real source impedance and kit inverters",
        reference_pwl(vdd, t_stop, shifts, first=first_edge, burst=burst, burst_period=burst_period),
        "rrefsrc refsrc refr 200",
        f"xrefinv1 refr {kit} refb sky130_fd_sc_hd__inv_2",
        f"xrefinv2 refb {kit} ref sky130_fd_sc_hd__inv_4",
        "",
        "* ANALOG TOP",
        f"xtop vdda 0 ref {enables} div_restart {reset} {preset} force_up force_dn filter_on",
        *continued(OSC_CODE_PORTS),
        "+ gain0 gain1 gain2 n0 n1 n2 n3 n4",
        *continued(["clk_out", "fdiv", "late", "gear", "up", "dn"] + upper + [top]),
        "cclk clk_out 0 50f",
    ]
    if model is None:
        lines.append(osc_nodeset("xtop.xosc."))
    if lsi_tracking:
        lines += [
            "",
            "* LSI STARTED IN TRACKING: preset held low by the bench",
            f"xbuf_preset zero_a {kit} lsi_preset_bench sky130_fd_sc_hd__buf_2",
            "vzero zero_a 0 0",
            ".ic " + " ".join(f"v(xtop.xlsi.{node})={level * vdd if node != 'va' else level:.4g}"
                              for node, level in LSI_TRACKING.items()),
        ]
    if lsi_preset:
        lines += [
            "",
            "* LSI FILTER STARTED AS AFTER A LONG PRESET",
            f".ic v(xtop.xlsi.va)={LSI_PRESET_VA * vdd:.4g}",
        ]
    if running:
        lines += [
            "",
            "* RING, DIVIDER AND PUMP ENABLED by the bench 1 ns into the run",
            f"venable enable_a 0 pwl(0 0 {RUNNING_AT:.3g} 0 {RUNNING_AT + 50e-12:.4g} {vdd})",
        ] + [f"xbuf_{name}_bench enable_a {kit} {name}_bench sky130_fd_sc_hd__buf_2"
             for name in RUNNING_LINES]
    if open_loop:
        lines += [
            "",
            "* PFD HELD IN RESET by the bench",
            f"xbuf_pfd_hold one_a {kit} pfd_rst_bench sky130_fd_sc_hd__buf_2",
            f"vone one_a 0 {vdd}",
        ]
    sampled = ["ref", "late", "gear"] + ([] if model is not None else ["fdiv"])
    lines += ["", "* ANALOG TO DIGITAL: each line from a transistor block ends on a kit buffer input"]
    for signal in sampled:
        lines.append(f"xin_{signal} {signal} {kit} {signal}_k sky130_fd_sc_hd__buf_2")
    fdiv_in = "fdiv_k" if "fdiv" in sampled else "fdiv"
    lines += [
        f"ain [ref_k late_k gear_k {fdiv_in}] [ref_d late_d gear_d fdiv_d] to_digital",
        f".model to_digital adc_bridge (in_low = {0.35 * vdd:.3f} in_high = {0.65 * vdd:.3f}"
        " rise_delay = 1p fall_delay = 1p)",
        "",
        "* BENCH CONTROLS: reset, standby and held codes",
        f"vrstn rstn_a 0 pwl(0 0 {first_edge / 2:.6e} 0 {first_edge / 2 + 50e-12:.6e} {vdd})",
        f"vstandby standby_a 0 pwl(0 {vdd} {t_wake:.6e} {vdd} {t_wake + 50e-12:.6e} 0)" if t_wake > 0
        else "vstandby standby_a 0 0",
        "actl [rstn_a standby_a] [rst_n standby] to_digital",
        "aone one logic_one",
        "azero zero logic_zero",
        ".model logic_one d_pullup",
        ".model logic_zero d_pulldown",
    ]
    fixed = {"enable": 1, "load": 1}
    fixed.update(dict(bits("band_in", codes.band, 6)))
    fixed.update(dict(bits("fine_in", codes.fine, 10)))
    fixed.update(dict(bits("gain_in", codes.gain, 3)))
    fixed.update(dict(bits("n_in", codes.n, 5)))
    inputs = [("one" if fixed[name] else "zero") if name in fixed else name for name in COSIM_INPUTS]
    unused = ({"lsi_preset_acq"} if lsi_tracking else set()) | ({"pfd_rst"} if open_loop else set()) \
        | (set(RUNNING_LINES) if running else set())
    outputs = [name[:-2] + "_unused" if name[:-2] in unused else name for name in COSIM_OUTPUTS]
    buffered = [name for name in controls if name not in direct and name not in unused and name not in still]
    held = [name for name in controls if name in CODE_LINES and name not in unused and name not in still] \
        if model is None else []
    outputs = [name[:-2] + "_l" if name[:-2] in held or name[:-2] in still else name for name in outputs]
    lines += [
        "",
        "* LOGIC",
        "acore",
        *continued(vector(inputs)),
        *continued(vector(outputs) + ["guelo_ctrl"]),
        f'.model guelo_ctrl d_cosim simulation="{COSIM}" delay=100p',
        "",
    ]
    if held:
        held_end = codes_loaded_at(t_stop, first_edge, burst, burst_period)
        values = dict(osc_lines(codes.band, codes.fine))
        lines += [
            "",
            "* HELD CODES: the code lines carry the held codes from the operating point on, as after a long",
            "* standby, and pass to the logic's outputs once it has loaded the same codes",
            f"vheld held_a 0 pwl(0 {vdd} {held_end:.6e} {vdd} {held_end + 50e-12:.6e} 0)",
            "aheld [held_a] [held] to_digital",
            "aheldn held heldn digital_not",
            f".model digital_not d_inverter (rise_delay = 1p fall_delay = 1p)",
            f".model digital_and d_and (rise_delay = 1p fall_delay = 1p)",
            f".model digital_or d_or (rise_delay = 1p fall_delay = 1p)",
        ]
        for name in held:
            if values[name]:
                lines.append(f"ahold_{name} [{name}_l held] {name}_d digital_or")
            else:
                lines.append(f"ahold_{name} [{name}_l heldn] {name}_d digital_and")
    if still:
        lines += ["", "* LINES HELD DC: no boundary crossing next to the held fine code moves them, and the other",
                  "* codes and the forcing lines hold still in every run"]
        lines += [f"vstill_{name} {name} 0 {vdd if level else 0}" for name, level in still.items()]
    lines += [
        "",
        "* DIGITAL TO ANALOG: each line into a transistor block leaves through a kit buffer, and each line",
        "* into the behavioural block leaves the bridge directly",
        "aout",
        *continued(vector([name + "_d" for name in buffered])),
        *continued(vector([name + "_b" for name in buffered]) + ["to_analog"]),
    ]
    if direct:
        bridged = [name for name in controls if name in direct]
        lines += ["amodel", *continued(vector([name + "_d" for name in bridged])),
                  *continued(vector(bridged) + ["to_analog"])]
    lines += [
        f"astatus [{' '.join(name + '_d' for name in STATUS)}] [{' '.join(STATUS)}] to_analog",
        f".model to_analog dac_bridge (out_low = 0 out_high = {vdd} out_undef = {vdd / 2}"
        " input_load = 1f t_rise = 50p t_fall = 50p)",
    ]
    for name in buffered:
        lines.append(f"xbuf_{name} {name}_b {kit} {name} sky130_fd_sc_hd__buf_2")
    if lock_hold:
        # RC delay on a status line: it reaches 90% only after the line has been high for lock_hold
        if hold_on not in STATUS + ["gear"]:
            raise BenchError(f"no status line {hold_on} to hold on")
        held_line = "gear_seen" if hold_on == "gear" else hold_on
        lines += [
            "",
            f"* STOP ONCE {hold_on.upper()} HAS HELD (bench only)",
        ] + (["agear_seen [gear_d] [gear_seen] to_analog"] if hold_on == "gear" else []) + [
            f"rlockhold {held_line} lockhold 1k",
            f"clockhold lockhold 0 {lock_hold / (1e3 * np.log(10)):.4g}",
        ]
    lines += [
        "",
        "* PROBES (bench only)",
        *fine_probe(vdd, model is not None),
        "",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"save {' '.join(LOOP_VECTORS + (['v(lockhold)'] if lock_hold else []))}",
    ] + ([f"stop when v(lockhold) > {0.9 * vdd:.4g}"] if lock_hold else []) + [
        f"tran 10p {t_stop:.6e} 0 {max_step}",
        f"wrdata {wave} {' '.join(LOOP_VECTORS)}",
    ] + ([f"eprint {' '.join(name + '_l' for name in still)} > {still_table(wave)}"] if still else []) + [
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# FIGURES

def read_loop(wave, vdd):
    data = measure.read_wrdata(wave)
    t = data["time"]
    level = vdd / 2
    return {
        "t": t,
        "data": data,
        "ref": measure.crossings(t, data["v(ref)"], level, "rise"),
        "fdiv": measure.crossings(t, data["v(fdiv)"], level, "rise"),
    }


def high_at(data, name, time, vdd):
    return bool(np.interp(time, data["time"], data[name]) > vdd / 2)


def loop_errors(run, t_from):
    """Phase errors from the first divider edge after t_from, with their reference edge times."""
    fdiv = run["fdiv"][run["fdiv"] > t_from]
    if fdiv.size < 2:
        raise BenchError(f"the divider gave {fdiv.size} edges after {t_from * 1e6:.3f} us")
    ref = run["ref"][run["ref"] > fdiv[0] - T_REF / 2]
    if ref.size < 2:
        raise BenchError("no reference edges after the first divider edge")
    errors, slips = measure.phase_errors(ref, fdiv, t_end=run["t"][-1])
    return ref, errors, slips


def first_high(data, name, t_from, vdd):
    t = data["time"]
    above = np.flatnonzero((t > t_from) & (data[name] > vdd / 2))
    return float(t[above[0]]) if above.size else None


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# GAIN TRIM

TRIM_TARGET = 0.175


def held_pump_deck(corner, codes, path, table):
    """Operating points of vprop with the base pump held up and then down at gain code 0, in the
    acquisition gear, into the oscillator's loop resistor."""
    vdd = corner.vdd
    lines = deck_head(corner, "* Guelo held-pump vprop at gain code 0")
    lines += [
        f"vdda vdda 0 {vdd}",
        "xbias vdda 0 ibias_osc ibias_pump ibias_lsi vcm bias",
        "rlsi vdda ibias_lsi 100k",
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        "vgear gear 0 0",
        "vfu force_up 0 0",
        "vfd force_dn 0 0",
        f"ven osc_en 0 {vdd}",
        "xpump up upb dn dnb gear 0 0 0 force_up force_dn osc_en ibias_pump vprop vdda 0 pump",
        *osc_instance("xosc", "vprop vcm ibias_osc", "osc_en osc_en outp outn vdda 0 osc"),
        "xoutbuf outp outn osc_en clk_out vdda 0 outbuf",
        osc_nodeset(),
    ]
    lines += osc_sources(codes.band, codes.fine, vdd)
    lines += [
        ".control",
        "set num_threads=1",
        f"alter vfu dc = {vdd}",
        "op",
        "let held_up = v(vprop) - v(vcm)",
        f"print held_up > {table}",
        "alter vfu dc = 0",
        f"alter vfd dc = {vdd}",
        "op",
        "let held_down = v(vprop) - v(vcm)",
        f"print held_down >> {table}",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def held_pump_offsets(corner, codes):
    """vprop - vcm with the pump held up and down at code 0, and the CPU seconds."""
    deck = corner.workdir / "trim.sp"
    table = corner.workdir / "trim.txt"
    held_pump_deck(corner, codes, deck, table)
    cpu = run_ngspice(deck, corner.workdir)
    found = dict(re.findall(r"^(held_up|held_down) = (\S+)\s*$", table.read_text(), re.M))
    if set(found) != {"held_up", "held_down"}:
        raise BenchError(f"no held-pump offsets in {table}")
    return float(found["held_up"]), float(found["held_down"]), cpu


def trim_gain(corner, codes, model):
    """Gain code from the held-pump frequencies at code 0, as the logic's trim will choose it.

    The held vprop offsets come from the operating point of bias, pump and osc, and the frequencies
    from the oscillator curve fitted at the corner. With the base pump held up and then down,
    (f_up - f_down) / (2 f) = G Ip R, which is proportional to code + 4; the code nearest to
    G Ip R = TRIM_TARGET is returned with the raw gain and the CPU seconds."""
    up, down, cpu = held_pump_offsets(corner, codes)
    f_up = model.frequency(codes.band, codes.fine, up)
    f_down = model.frequency(codes.band, codes.fine, down)
    raw = (f_up - f_down) / (2 * model.frequency(codes.band, codes.fine))
    if not raw > 0:
        raise BenchError(f"held pump gave f_up {f_up / 1e6:.1f} MHz below f_down {f_down / 1e6:.1f} MHz")
    code = int(np.clip(round(4 * TRIM_TARGET / raw - 4), 0, 7))
    return code, raw, cpu


def loop_run(corner, codes, name, t_stop, t_wake, shifts=(), model=None, lsi_tracking=False, open_loop=False,
             first_edge=STANDBY_FIRST_EDGE, running=False, lock_hold=None, burst=STANDBY_BURST,
             burst_period=BURST_PERIOD, hold_on="locked", lsi_preset=False, settling_step=SETTLING_STEP):
    """One closed-loop run; returns its CPU seconds and waveforms. A run fails when the logic moved a line that
    the deck holds DC."""
    deck = corner.workdir / f"{name}.sp"
    wave = corner.workdir / f"{name}.dat"
    closed_loop_deck(corner, codes, deck, wave, t_stop, t_wake, shifts, model, lsi_tracking, open_loop, first_edge,
                     running, lock_hold, burst, burst_period, hold_on, lsi_preset, settling_step)
    cpu = run_ngspice(deck, corner.workdir)
    moved = moved_still_lines(still_table(wave), still_levels(codes, behavioural=model is not None),
                              still_checked_from(t_stop, t_wake, first_edge, burst, burst_period))
    if moved:
        raise BenchError(f"run {name}: the logic moved lines that the deck holds DC: {', '.join(moved)}")
    return cpu, read_loop(wave, corner.vdd)


# OPEN-LOOP RUN OF THE LOOP DECK

# the logic starts awake: a burst of reference edges carries it to the wake edge at 27.5 ns, where it releases
# the divider restart, and the PFD is released at 57.5 ns. The bench has the ring running from 1 ns, so a
# divider edge comes near 48.5 ns, before the PFD release, and the one near 67.5 ns is the first compared; the
# lag is read from the first divider edge after the edge at 47.5 ns, one divider period before that compare,
# and the open-loop run ends 8 ns after that edge.
EARLY_EDGE = 2e-9
START_BURST = WAKE_EDGE
RESTART_EDGE = reference_edges(1e-6, EARLY_EDGE, START_BURST)[WAKE_EDGE]
FIRST_COMPARE = RESTART_EDGE + T_REF
OPEN_STOP = RESTART_EDGE + 8e-9
OPEN_EDGES_FROM = 20e-9    # the ring, enabled at RUNNING_AT, is within 0.01% of its frequency by then


@dataclass
class OpenLoop:
    error: float           # first divider edge after RESTART_EDGE minus its reference edge (s)
    frequency: float       # ring frequency on the whole top from OPEN_EDGES_FROM to the end (Hz)


def first_divider_error(corner, codes):
    """First divider edge and ring frequency from the transistor loop deck with the PFD held in reset, so
    that the logic wakes the ring and restarts the divider exactly as in the closed loop; with the CPU
    seconds."""
    cpu, run = loop_run(corner, codes, "open_loop", OPEN_STOP, 0.0, open_loop=True, first_edge=EARLY_EDGE,
                        running=True, burst=START_BURST)
    out = measure.crossings(run["t"], run["data"]["v(clk_out)"], corner.vdd / 2, "rise")
    return OpenLoop(error=divider_lag(run, RESTART_EDGE), frequency=edge_frequency(out, OPEN_EDGES_FROM)), cpu


def divider_lag(run, t_from):
    fdiv = run["fdiv"][run["fdiv"] > t_from]
    if fdiv.size == 0 or run["ref"].size == 0:
        raise BenchError(f"no divider edge after {t_from * 1e9:.0f} ns")
    return float(fdiv[0] - run["ref"][np.argmin(np.abs(run["ref"] - fdiv[0]))])
