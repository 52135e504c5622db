import math
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
VDD = 1.8
EDGE = 10e-12


def measure_block(bench, name):
    """Control text between '* MEASURE NAME' and the next '* END MEASURE' of a bench deck."""
    lines = (BENCHES / bench).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"* MEASURE {name}"]
    if len(starts) != 1:
        raise ValueError(f"{bench}: {len(starts)} blocks named {name}")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].strip() == "* END MEASURE":
            return "\n".join(lines[starts[0] + 1:index])
        if lines[index].strip().startswith("* MEASURE "):
            break
    raise ValueError(f"{bench}: block {name} has no end")


def netlist_section(bench, name, end):
    """Netlist lines of a bench deck from the comment '* NAME' up to the comment '* END'."""
    lines = (BENCHES / bench).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"* {name}"]
    ends = [index for index, line in enumerate(lines) if line.strip() == f"* {end}"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"{bench}: no single section from {name} to {end}")
    return lines[starts[0]:ends[0]]


def run_deck(tmp_path, circuit, control, exit_code=0):
    deck = tmp_path / "synthetic.sp"
    # the compatibility mode in which signoff runs its decks
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck.write_text("\n".join(["Synthetic waveforms", *circuit, ".control", "set num_threads=1", *control,
                               ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != exit_code:
        raise RuntimeError(f"ngspice exit {result.returncode}: {result.stderr[-2000:]}")
    return printed_figures(result.stdout)


def printed_figures(text):
    """Finite numbers printed as 'name = value' by echo, print or meas, in order, under each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures.setdefault(match.group(1), []).append(value)
    return figures


def last(figures, name):
    assert name in figures, f"{name} not printed"
    return figures[name][-1]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {value:.9g}" for time, value in points) + ")"


def logic_pwl(start, crossings, stop):
    """A 0 to vdd signal that crosses vdd / 2 at each given time, with 10 ps edges."""
    level = start
    points = [(0.0, level)]
    for crossing in crossings:
        points += [(crossing - EDGE / 2, level), (crossing + EDGE / 2, VDD - level)]
        level = VDD - level
    points.append((stop, level))
    return pwl(points)


# PUMP

CODES = range(8)


def ideal_ua(code):
    return 1.25 * (code + 4)


def pump_circuit(up_ua, down_ua=10.0, fail_code=None, hold=True):
    choice = f"{up_ua[7]}u"
    for code in reversed(range(7)):
        choice = f"code == {code} ? {up_ua[code]}u : {choice}"
    circuit = [
        ".param code=0 force_up=1 force_dn=0 gear=0",
        f".param ip_up = {{{choice}}}",
        f"ipump 0 iprop {{force_dn ? {-down_ua}u : ip_up}}",
        "vhold iprop 0 0" if hold else "rhold iprop 0 1k",
    ]
    if fail_code is not None:
        # a node with no real operating point at one code
        circuit += ["rfail fail 0 1k", f"bfail 0 fail i = {{code == {fail_code}}} * (1 + v(fail)*v(fail))"]
    return circuit


def run_pump(tmp_path, up_ua, **options):
    return run_deck(tmp_path, pump_circuit(up_ua, **options), [measure_block("pump.sp", "GAIN CODES")])


def test_pump_known_answer(tmp_path):
    errors_pct = [2.0, -1.0, 0.5, -3.0, 1.5, -0.25, 4.0, -2.5]
    up_ua = [ideal_ua(code) * (1 + error / 100) for code, error in zip(CODES, errors_pct)]
    figures = run_pump(tmp_path, up_ua, down_ua=9.8)
    for code in CODES:
        assert figures[f"ip_code{code}_ua"] == [pytest.approx(up_ua[code], rel=1e-6)]
    assert figures["ip_error_pct"] == pytest.approx([abs(error) for error in errors_pct], abs=1e-6)
    assert figures["ip_down_ua"] == [pytest.approx(9.8, rel=1e-6)]


@pytest.mark.parametrize("worst", [0, 7])
def test_pump_worst_code_either_end(tmp_path, worst):
    up_ua = [ideal_ua(code) * (1.08 if code == worst else 0.99) for code in CODES]
    errors = run_pump(tmp_path, up_ua)["ip_error_pct"]
    assert len(errors) == 8
    assert max(errors) == pytest.approx(8.0, abs=1e-6)
    assert errors.index(max(errors)) == worst


def test_pump_reversed_current(tmp_path):
    up_ua = [ideal_ua(code) * (-1 if code == 3 else 1) for code in CODES]
    errors = run_pump(tmp_path, up_ua)["ip_error_pct"]
    assert errors[3] == pytest.approx(200.0, abs=1e-6)


def test_pump_down_current_sign(tmp_path):
    up_ua = [ideal_ua(code) for code in CODES]
    assert run_pump(tmp_path, up_ua, down_ua=-9.8)["ip_down_ua"] == [pytest.approx(-9.8, rel=1e-6)]


def test_pump_failed_operating_point(tmp_path):
    figures = run_pump(tmp_path, [ideal_ua(code) for code in CODES], fail_code=5)
    assert figures["ip_code5_ua"] == [0.0]
    assert figures["ip_error_pct"][5] == pytest.approx(100.0)
    assert len(figures["ip_error_pct"]) == 8


def test_pump_missing_hold_source(tmp_path):
    figures = run_pump(tmp_path, [ideal_ua(code) for code in CODES], hold=False)
    assert figures["ip_error_pct"] == pytest.approx([100.0] * 8)
    assert "ip_down_ua" not in figures


# LSI

RELEASE_RISING = 110.3025e-9
RELEASE_FALLING = 640.3025e-9
STEP_START = 2170e-9
STEP_END = 2570e-9
LSI_STOP = 2.87e-6
WAKE = 1060.3e-9

# va held in preset, settled at 1%, a level above the step's peak just before it, then the step
VA_POINTS = [(0, 0.2), (600e-9, 0.99), (700e-9, 0.99), (1500e-9, 0.26), (2160e-9, 0.8), (2165e-9, 0.26),
             (2200e-9, 0.26), (2300e-9, 0.43), (2600e-9, 0.26), (LSI_STOP, 0.26)]


def lsi_circuit(gear_crossings=(WAKE,), gear_start=0.0, gear=True, va=True):
    circuit = [".param vdd=1.8", ".csparam vddc = {vdd}", "vsup vdd 0 {vdd}", "rsup vdd 0 1meg"]
    if gear:
        circuit.append(f"vgear gear 0 {logic_pwl(gear_start, gear_crossings, LSI_STOP)}")
    if va:
        circuit += ["xdut lsi_levels", ".subckt lsi_levels", f"vva va 0 {pwl(VA_POINTS)}", ".ends"]
    return circuit


def run_lsi(tmp_path, stop=LSI_STOP, **options):
    control = [f"tran 1n {stop:.6e} 0 1n", measure_block("lsi.sp", "GEAR AND VA")]
    return run_deck(tmp_path, lsi_circuit(**options), control)


def test_lsi_known_answer(tmp_path):
    figures = run_lsi(tmp_path)
    for name in ["glitches_rising", "glitches_falling", "preset_glitches", "step_trips"]:
        assert figures[name] == [0.0], name
    assert last(figures, "wake_tracking_ns") == pytest.approx((WAKE - RELEASE_FALLING) * 1e9, abs=1e-3)
    assert last(figures, "va_preset_v") == pytest.approx(0.99, abs=1e-4)
    assert last(figures, "va_tracking_v") == pytest.approx(0.26, abs=1e-4)
    assert last(figures, "va_step_peak_v") == pytest.approx(0.43, abs=1e-4)
    assert last(figures, "gear_step_start_v") == pytest.approx(VDD, abs=1e-4)


@pytest.mark.parametrize("release, counted, other", [
    (RELEASE_RISING, "glitches_rising", "glitches_falling"),
    (RELEASE_FALLING, "glitches_falling", "glitches_rising"),
])
def test_lsi_glitch_counted_in_its_own_window(tmp_path, release, counted, other):
    pulse = (release + 50e-9, release + 60e-9)
    figures = run_lsi(tmp_path, gear_crossings=sorted(pulse + (WAKE + 10e-9,)))
    assert figures[counted] == [2.0]
    assert figures[other] == [0.0]
    assert figures["preset_glitches"] == [2.0]
    assert figures["step_trips"] == [0.0]


def test_lsi_glitch_window_edges(tmp_path):
    # inside by 1 ns: 111.3 ns and 409.3 ns; outside by 1 ns: 109.3 ns and 411.3 ns
    crossings = [RELEASE_RISING - 1e-9, RELEASE_RISING + 1e-9, RELEASE_RISING + 299e-9, RELEASE_RISING + 301e-9,
                 WAKE]
    figures = run_lsi(tmp_path, gear_crossings=crossings)
    assert figures["glitches_rising"] == [2.0]
    assert figures["glitches_falling"] == [0.0]


def test_lsi_step_trips_known_answer(tmp_path):
    # two before the step start, two inside, one 1 ns before the window end
    crossings = [WAKE, STEP_START - 20e-9, STEP_START - 10e-9, STEP_START + 130e-9, STEP_START + 230e-9,
                 STEP_END + 299e-9]
    figures = run_lsi(tmp_path, gear_crossings=crossings)
    assert figures["step_trips"] == [3.0]
    assert figures["preset_glitches"] == [0.0]


def test_lsi_run_ending_before_the_step_window_ends(tmp_path):
    figures = run_lsi(tmp_path, stop=2.5e-6)
    assert "step_trips" not in figures
    assert "va_step_peak_v" not in figures
    assert figures["preset_glitches"] == [0.0]
    assert last(figures, "wake_tracking_ns") == pytest.approx((WAKE - RELEASE_FALLING) * 1e9, abs=1e-3)


def test_lsi_run_ending_before_the_falling_window_ends(tmp_path):
    figures = run_lsi(tmp_path, stop=0.9e-6)
    assert figures["glitches_rising"] == [0.0]
    for name in ["glitches_falling", "preset_glitches", "step_trips", "va_step_peak_v"]:
        assert name not in figures, name
    assert last(figures, "wake_tracking_ns") > 500


@pytest.mark.parametrize("gear_start", [0.0, VDD], ids=["never_rises", "inverted"])
def test_lsi_wake_without_a_rise(tmp_path, gear_start):
    crossings = [WAKE] if gear_start else []
    assert last(run_lsi(tmp_path, gear_crossings=crossings, gear_start=gear_start), "wake_tracking_ns") > 500


def test_lsi_missing_gear(tmp_path):
    figures = run_lsi(tmp_path, gear=False)
    for name in ["glitches_rising", "glitches_falling", "preset_glitches", "step_trips", "gear_step_start_v"]:
        assert name not in figures, name
    assert last(figures, "wake_tracking_ns") > 500


def test_lsi_missing_va(tmp_path):
    figures = run_lsi(tmp_path, va=False)
    for name in ["va_preset_v", "va_tracking_v", "va_step_peak_v"]:
        assert name not in figures, name
    assert figures["preset_glitches"] == [0.0]


# MAXRATE

def release_time():
    """Restart release that the maxrate deck's measure counts from, in seconds."""
    match = re.search(r"^let trelease = (\S+)$", measure_block("maxrate.sp", "RING AND DIVIDER"), re.M)
    if not match:
        raise ValueError("maxrate.sp: no trelease in the measure")
    return float(match.group(1))


RELEASE = release_time()


def fdiv_pwl(ring_hz, first, spans, early=()):
    """Divider output rising first ring periods after the restart release and then after each span, high for
    4 and 5 ring periods in turn, so that its falling edges are not evenly spaced. early: more rising edges,
    in ring periods after time 0, before the release."""
    edges = [index / ring_hz for index in early] + [RELEASE + first / ring_hz]
    for span in spans:
        edges.append(edges[-1] + span / ring_hz)
    points = [(0.0, 0.0)]
    for index, rise in enumerate(edges):
        fall = rise + (4 + index % 2) / ring_hz
        points += [(rise - EDGE, 0.0), (rise + EDGE, VDD), (fall - EDGE, VDD), (fall + EDGE, 0.0)]
    return pwl(points)


def maxrate_circuit(ring_hz, spans=None, fdiv=True, ring=True, fail_at_20=False, early=()):
    """Ring at ring_hz[N] and a divider output whose first edge comes N + 1.3 ring periods after the release,
    then the given spans in ring periods. N is decoded from the n sources that the bench alters."""
    spans = spans or {12: [12] * 11, 20: [20] * 11}
    circuit = [".param vdd=1.8", ".csparam vddc = {vdd}", ".option method=trap"]
    circuit += [f"vn{bit} n{bit}src 0 0" for bit in range(5)]
    circuit.append("bratio ratio 0 v = (v(n0src) + 2*v(n1src) + 4*v(n2src) + 8*v(n3src) + 16*v(n4src)) / 1.8")
    circuit.append(f"bfreq freq 0 v = v(ratio) < 16 ? {ring_hz[12]} : {ring_hz[20]}")
    swing = 0.45 if ring else 0.0
    circuit.append(f"boutp outp 0 v = 0.9 + {swing}*sin(6.283185307179586*v(freq)*time)")
    circuit.append(f"boutn outn 0 v = 0.9 - {swing}*sin(6.283185307179586*v(freq)*time)")
    for ratio in (12, 20):
        if spans[ratio]:
            circuit.append(f"vfdiv{ratio} fdiv{ratio} 0 {fdiv_pwl(ring_hz[ratio], ratio + 1.3, spans[ratio], early)}")
        else:
            circuit.append(f"vfdiv{ratio} fdiv{ratio} 0 0")
    if fdiv:
        circuit.append("bfdiv fdiv 0 v = v(ratio) < 16 ? v(fdiv12) : v(fdiv20)")
    circuit.append("bvprop vprop 0 v = v(ratio) < 16 ? 1.55 : 1.45")
    if fail_at_20:
        circuit += ["rfail fail 0 1k", "bfail 0 fail i = (v(n4src) > 0.9) * (1 + v(fail)*v(fail))"]
    return circuit


def run_maxrate(tmp_path, ring_hz, exit_code=0, **options):
    return run_deck(tmp_path, maxrate_circuit(ring_hz, **options), [measure_block("maxrate.sp", "RING AND DIVIDER")],
                    exit_code)


@pytest.mark.parametrize("ring_hz", [{12: 1.70e9, 20: 1.65e9}, {12: 1.65e9, 20: 1.70e9}])
def test_maxrate_known_answer(tmp_path, ring_hz):
    figures = run_maxrate(tmp_path, ring_hz)
    assert figures["f_max_mhz"] == [pytest.approx(1650.0, abs=0.5)]
    assert figures["div_miscount"] == [0.0]
    assert figures["div_periods"] == [12.0]
    assert figures["vprop_v"] == [pytest.approx(1.55, abs=1e-6)]


def test_maxrate_edges_beyond_twelve_are_not_used(tmp_path):
    # a 3 GHz ring gives 13 edges at 12 in the run sized for 1.6 GHz
    figures = run_maxrate(tmp_path, {12: 3.0e9, 20: 1.65e9})
    assert figures["div_periods"] == [17.0]
    assert figures["div_miscount"] == [0.0]
    assert figures["f_max_mhz"] == [pytest.approx(1650.0, abs=0.5)]


@pytest.mark.parametrize("ratio", [12, 20])
def test_maxrate_one_long_period(tmp_path, ratio):
    spans = {12: [12] * 11, 20: [20] * 11}
    spans[ratio][2] += 1
    figures = run_maxrate(tmp_path, {12: 1.70e9, 20: 1.65e9}, spans=spans)
    assert figures["div_miscount"] == [1.0]
    assert figures["div_periods"] == [12.0]


def test_maxrate_wrong_ratio(tmp_path):
    # 13 at 12 gives 7 edges and 6 wrong periods; 40 at 20 gives 4 edges, 3 missing and 3 wrong
    figures = run_maxrate(tmp_path, {12: 1.70e9, 20: 1.65e9}, spans={12: [13] * 11, 20: [40] * 11})
    assert figures["div_miscount"] == [12.0]
    assert figures["div_periods"] == [9.0]


@pytest.mark.parametrize("ratio", [12, 20])
def test_maxrate_divider_stopped_at_one_ratio(tmp_path, ratio):
    spans = {12: [12] * 11, 20: [20] * 11}
    spans[ratio] = []
    figures = run_maxrate(tmp_path, {12: 1.70e9, 20: 1.65e9}, spans=spans)
    assert figures["div_miscount"] == [7.0]
    assert figures["div_periods"] == [6.0]


def test_maxrate_divider_one_edge_short(tmp_path):
    figures = run_maxrate(tmp_path, {12: 1.70e9, 20: 1.65e9}, spans={12: [12] * 11, 20: [20] * 5})
    assert figures["div_miscount"] == [1.0]
    assert figures["div_periods"] == [11.0]


def test_maxrate_edges_before_the_release_are_not_counted(tmp_path):
    # a divider output that rises half a ring period after time 0 and falls before the release
    figures = run_maxrate(tmp_path, {12: 1.70e9, 20: 1.65e9}, early=(0.5,))
    assert figures["div_miscount"] == [0.0]
    assert figures["div_periods"] == [12.0]


def test_maxrate_restart_falls_where_the_measure_counts_from():
    restart = [line for line in (BENCHES / "maxrate.sp").read_text().splitlines() if line.startswith("vrestart ")]
    assert len(restart) == 1
    corners = re.search(r"pwl\((.*)\)", restart[0]).group(1).split()
    times = [float(corners[index].rstrip("n")) * 1e-9 for index in range(2, len(corners), 2)]
    assert corners[-1] == "0" and times[-1] == pytest.approx(RELEASE, abs=1e-15)
    assert RELEASE < 10e-9


def test_maxrate_missing_fdiv(tmp_path):
    figures = run_maxrate(tmp_path, {12: 1.70e9, 20: 1.65e9}, fdiv=False)
    assert figures["div_miscount"] == [14.0]
    assert figures["f_max_mhz"] == [pytest.approx(1650.0, abs=0.5)]


def test_maxrate_ring_not_running(tmp_path):
    figures = run_maxrate(tmp_path, {12: 1.70e9, 20: 1.65e9}, ring=False)
    assert figures["f_max_mhz"] == [0.0]
    assert figures["div_miscount"] == [12.0]


def test_maxrate_failed_run_at_20(tmp_path):
    # ngspice exits with 1 after the aborted transient
    figures = run_maxrate(tmp_path, {12: 1.70e9, 20: 1.65e9}, exit_code=1, fail_at_20=True)
    assert figures["f_max_mhz"] == [0.0]
    assert figures["div_miscount"] == [7.0]
    assert figures["div_periods"] == [6.0]
