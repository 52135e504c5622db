import math
import subprocess

import pytest

from guelo import loopbench as lb

from test_deck_measures import VDD, last, measure_block, printed_figures, run_deck

BANDS = 64
FINE_FULL = 1023
VCM = 0.9
HELD_OFFSETS = [0.0, -0.34, 0.05, -0.05]


# SYNTHETIC RING

def band_table(first_mhz=440.0, steps_mhz=25.0, spans_mhz=50.0):
    """Fine 0 and fine 1023 frequencies of the 64 bands, from band 0 and the steps between fine 0 ends
    (one number or 63) and the fine spans (one number or 64)."""
    steps = [steps_mhz] * (BANDS - 1) if isinstance(steps_mhz, (int, float)) else list(steps_mhz)
    spans = [spans_mhz] * BANDS if isinstance(spans_mhz, (int, float)) else list(spans_mhz)
    low = [first_mhz]
    for step in steps:
        low.append(low[-1] + step)
    return low, [start + span for start, span in zip(low, spans)]


def table_function(values):
    return "pwl(v(band), " + ", ".join(f"{band}, {value:.9g}" for band, value in enumerate(values)) + ")"


def osc_circuit(table, gain=0.6, tau=3e-9, cap_ff=120.0, stop=None, supply=True, offset_source=True,
                fail=None, mismatch=0, slow=None):
    """Bias-free stand-in for the oscillator with the bench's own sources and nodes. The ring runs at the
    band table's frequency, interpolated in the fine code and scaled by exp(gain * v(tune)), where tune
    follows vprop - vcm through one RC pole of time constant tau. Its phase is integrated on a capacitor
    once the ring has started, so the frequency can change within a run, and the ring stops wherever the
    B expression stop is true. As in the real ring, en high at the operating point leaves it balanced,
    and it starts only after en was low or a kick current passed between outp and outn. The supply
    draws 0.2 mA plus 1 uA per MHz. The fine code is the lower six bits plus 64 for each upper unit on.
    slow = (line, share, tau): the frequency is short by share until that line, filtered with tau, is high.
    slow = (line, share, tau, edge) with edge "rise" or "fall" filters only that edge, and follows the other
    within tau / 1000."""
    low, high = table
    band = " + ".join(f"{2 ** bit}*v(band{bit})" for bit in range(6))
    fine = " + ".join([f"{2 ** bit}*v(fine{bit})" for bit in range(6)] + [f"64*v(fon{unit})" for unit in range(15)])
    running = "(v(en) > 0.9) * (v(armed) > 0.5)"
    if stop is not None:
        running += f" * (1 - ({stop}))"
    circuit = [".param vdd=1.8", ".csparam vddc = {vdd}", f".csparam mismatch_on = {mismatch}", ".option method=trap"]
    circuit.append("vsup vdd 0 {vdd}" if supply else "vother vdd 0 {vdd}")
    circuit.append(f"vvcm vcm 0 {VCM}")
    circuit.append("vdv vprop vcm dc 0 ac 1" if offset_source else "rdv vprop vcm 1k")
    circuit.append(f"cprop vprop 0 {cap_ff}f")
    circuit.append("ven en 0 pwl(0 0 0.2n 0 0.3n {vdd})")
    circuit.append("ikick outn outp pwl(0 0 1 0)")
    circuit += lb.osc_sources(0, 0, VDD)
    circuit += [
        f"bband band 0 v = ({band}) / {VDD}",
        f"bfine fine 0 v = ({fine}) / {VDD}",
        f"blow low 0 v = {table_function(low)}",
        f"bhigh high 0 v = {table_function(high)}",
        "bdrive drive 0 v = v(vprop) - v(vcm)",
        "rtune drive tune 1k",
        f"ctune tune 0 {tau / 1e3:.6e}",
        f"bfreq freq 0 v = (v(low) + (v(high) - v(low)) * v(fine) / {FINE_FULL}) * exp({gain} * v(tune))"
        + ("" if slow is None else f" * (1 - {slow[1]} * (1 - v(slowline)))"),
        # phase in cycles: 1 mA per MHz into 1 nF
        f"bphase 0 phase i = 1e-3 * v(freq) * {running}",
        "cphase phase 0 1n",
        "rphase phase 0 1e12",
        # armed once en has been low for 0.05 ns or a kick of 0.05 fC has passed
        "barm 0 armed i = (time > 0) * (v(armed) < 1) * ((v(en) < 0.9) * 1e-2 + abs(i(vkick)) * 1e4)",
        "carm armed 0 1p",
        "rarm armed 0 1e12",
        "boutp outp_drive 0 v = 0.9 + 0.4 * sin(6.283185307179586 * (v(phase) - 0.25))",
        "vkick outp_drive outp 0",
        "boutn outn 0 v = 0.9 - 0.4 * sin(6.283185307179586 * (v(phase) - 0.25))",
        "bload vdd 0 i = 1e-6 * (200 + v(freq))",
    ]
    if slow is not None:
        line, slow_tau = slow[0], slow[2]
        edge = slow[3] if len(slow) > 3 else None
        circuit += [f"bslowin slowin 0 v = v({line}) / {VDD}", f"cslow slowline 0 {slow_tau / 1e3:.6e}"]
        if edge is None:
            circuit.append("rslow slowin slowline 1k")
        else:
            # 1 kohm on the slow edge and 1 ohm on the other
            slow_when = "v(slowin) > v(slowline)" if edge == "rise" else "v(slowin) < v(slowline)"
            circuit.append(f"bslow slowin slowline i = (v(slowin) - v(slowline)) * (({slow_when}) ? 1e-3 : 1)")
    if fail is not None:
        # a node with no real operating point wherever fail is true
        circuit += ["rfail fail 0 1k", f"bfail 0 fail i = ({fail}) * (1 + v(fail)*v(fail))"]
    return circuit


def frequency(table, band, fine, offset=0.0, gain=0.6):
    low, high = table
    return (low[band] + (high[band] - low[band]) * fine / FINE_FULL) * math.exp(gain * offset)


def power_mw(frequency_mhz):
    return VDD * (200 + frequency_mhz) * 1e-3


def band_condition(band):
    return f"abs(v(band) - {band}) < 0.5"


# BAND SWEEP

JOB_ECHO = """let j = 0
while j < njob
  let job_band = jband[j]
  let job_fine = jfine[j]
  let job_offset = jdv[j]
  let job_stop_ns = jstop[j] * 1e9
  echo "job_band = $&job_band"
  echo "job_fine = $&job_fine"
  echo "job_offset = $&job_offset"
  echo "job_stop_ns = $&job_stop_ns"
  let j = j + 1
end"""


def run_sweep(tmp_path, table, exit_code=0, **options):
    control = [measure_block("osc.sp", "BAND SWEEP"), measure_block("osc.sp", "BAND FIGURES"), JOB_ECHO]
    return run_deck(tmp_path, osc_circuit(table, **options), control, exit_code)


def jobs(figures):
    return list(zip([int(band) for band in figures["job_band"]], [int(fine) for fine in figures["job_fine"]],
                    figures["job_offset"]))


def nearest_band(table, target_mhz):
    low, high = table
    errors = [abs((start + end) / 2 - target_mhz) for start, end in zip(low, high)]
    return errors.index(min(errors))


def judged_overlaps(table):
    """Overlap of each adjacent pair whose lower band reaches 600 MHz and whose upper band starts at or below
    1.0 GHz, with an empty or inverted fine range counted as no overlap."""
    low, high = table
    overlaps = {}
    for band in range(BANDS - 1):
        if high[band] >= 600 and low[band + 1] <= 1000:
            span = high[band + 1] - low[band + 1]
            overlaps[band] = (high[band] - low[band + 1]) / span if span > 0 else 0.0
    return overlaps


def sweep_bounds(table):
    """First swept band (highest band whose fine 1023 end is below 600 MHz) and the last (two above the last
    band that starts at or below 1.0 GHz)."""
    low, high = table
    first = max([band for band in range(BANDS) if high[band] < 600], default=0)
    last_band = min(max(band for band in range(BANDS) if low[band] <= 1000) + 2, BANDS - 1)
    return first, last_band


# steps that grow with the band and fine spans a little over two steps, so that no two overlaps are equal
NOMINAL = band_table(steps_mhz=[20 + 0.25 * band for band in range(BANDS - 1)],
                     spans_mhz=[44 + 0.6 * band for band in range(BANDS)])


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run_sweep(tmp_path_factory.mktemp("nominal"), NOMINAL)


def test_sweep_known_answer(nominal):
    low, high = NOMINAL
    band_1ghz = nearest_band(NOMINAL, 1000)
    band_600 = nearest_band(NOMINAL, 600)
    assert nominal["f_low_mhz"] == [pytest.approx(low[0], rel=1e-4)]
    assert nominal["f_high_mhz"] == [pytest.approx(high[63], rel=1e-4)]
    assert nominal["overlap_min"] == [pytest.approx(min(judged_overlaps(NOMINAL).values()), abs=2e-3)]
    assert nominal["band_1ghz"] == [band_1ghz]
    assert nominal["band_600mhz"] == [band_600]
    assert nominal["band_step_mhz"] == [pytest.approx((low[band_1ghz + 4] - low[band_1ghz - 4]) / 8, rel=1e-3)]
    assert nominal["fine_lsb_khz"] == [pytest.approx((high[band_1ghz] - low[band_1ghz]) / 1.023, rel=1e-3)]


def test_held_points_known_answer(nominal):
    f_600 = frequency(NOMINAL, nearest_band(NOMINAL, 600), 512)
    assert nominal["f_600_mhz"] == [pytest.approx(f_600, rel=1e-4)]
    assert nominal["f_hold_low_mhz"] == [pytest.approx(f_600 * math.exp(-0.6 * 0.34), rel=1e-4)]
    assert nominal["g_per_volt_600"] == [pytest.approx(0.6, rel=2e-3)]
    assert nominal["power_600_mw"] == [pytest.approx(power_mw(f_600), rel=1e-4)]
    # the 1.0 GHz band's held points are the oscgain bench's
    for name in ["f_1ghz_mhz", "f_hold_high_mhz", "g_per_volt", "power_mw"]:
        assert name not in nominal, name


def test_sweep_job_list(nominal):
    done = jobs(nominal)
    first, last_band = sweep_bounds(NOMINAL)
    band_1ghz = nearest_band(NOMINAL, 1000)
    band_600 = nearest_band(NOMINAL, 600)
    assert done[:2] == [(0, 0, 0.0), (0, FINE_FULL, 0.0)]
    swept = done[:-4]
    assert all(offset == 0 for band, fine, offset in swept)
    assert len({(band, fine) for band, fine, offset in swept}) == len(swept), "a code measured twice"
    assert {band for band, fine, offset in swept if fine == 0} == \
        {0, 63, *range(first, max(last_band, band_1ghz + 4) + 1)}
    assert {band for band, fine, offset in swept if fine == FINE_FULL} == {0, 63, *range(first, last_band + 1)}
    held = [(band_600, 512, offset) for offset in HELD_OFFSETS]
    assert [(band, fine, pytest.approx(offset, abs=1e-9)) for band, fine, offset in done[-4:]] == held
    # only the gain jobs (vprop at vcm + and - 0.05 V) run to 13 ns from the start
    stops = nominal["job_stop_ns"]
    assert stops[-4:] == [5.5, 5.5, 13, 13]
    assert set(stops[:-4]) == {5.5}


def with_spans(changes, first_mhz=440.0):
    """25 MHz steps and 50 MHz fine spans (overlap 0.5) with the given spans changed."""
    spans = [50.0] * BANDS
    for band, span in changes.items():
        spans[band] = span
    return band_table(first_mhz=first_mhz, steps_mhz=25.0, spans_mhz=spans)


SWEEP_FIGURES = ["f_low_mhz", "f_high_mhz", "overlap_min", "band_1ghz", "band_600mhz", "band_step_mhz",
                 "fine_lsb_khz"]
HELD_FIGURES = ["f_600_mhz", "f_hold_low_mhz", "g_per_volt_600", "power_600_mw"]


# A mismatch sample runs the sweep alone, the only jobs that its rows read, and starts at band 32.
def test_sample_runs_the_sweep_alone(tmp_path, nominal):
    sample = run_sweep(tmp_path, NOMINAL, mismatch=1)
    first, last_band = sweep_bounds(NOMINAL)
    done = jobs(sample)
    assert done[0] == (32, FINE_FULL, 0.0)
    assert all(offset == 0 and band in {32, *range(first, last_band + 1)} for band, fine, offset in done)
    assert len(done) == len(set(done)), "a code measured twice"
    assert len(done) < len(jobs(nominal)) - 2
    assert sample["overlap_min"] == nominal["overlap_min"]
    assert sample["band_1ghz"] == nominal["band_1ghz"]
    for name in ["f_low_mhz", "f_high_mhz", *HELD_FIGURES]:
        assert name not in sample, name


# From band 32 the first step down takes 40 MHz a band. With 25 MHz steps it lands above the first band
# to reach 600 MHz and walks down from there; with 50 MHz steps it lands below it and sweeps up from
# there, which costs jobs but judges the same pairs. With every band below 600 MHz the sweep starts at
# band 32 itself.
@pytest.mark.parametrize("table", [
    with_spans({}),
    band_table(first_mhz=300.0, steps_mhz=50.0, spans_mhz=100.0),
    band_table(first_mhz=100.0, steps_mhz=5.0, spans_mhz=10.0),
], ids=["lands_above", "lands_below", "every_band_below"])
def test_sample_first_step_down(tmp_path, table):
    nominal = run_sweep(tmp_path, table)
    sample = run_sweep(tmp_path, table, mismatch=1)
    done = jobs(sample)
    assert len(done) == len(set(done)), "a code measured twice"
    assert sample.get("overlap_min") == nominal.get("overlap_min")
    first, _ = sweep_bounds(table)
    assert min(band for band, fine, offset in done) <= max(first, 1)


# with 25 MHz steps, pair 5 (band 5 reaches 605 MHz or more) is the first judged and pair 21 (band 22
# starts at 990 MHz) the last
@pytest.mark.parametrize("spans, least", [({5: 40.0, 21: 45.0}, 0.3), ({5: 45.0, 21: 40.0}, 0.3)],
                         ids=["least_at_600", "least_at_1000"])
def test_sweep_least_overlap_either_end(tmp_path, spans, least):
    table = with_spans(spans)
    assert min(judged_overlaps(table).values()) == pytest.approx(least)
    figures = run_sweep(tmp_path, table)
    assert figures["overlap_min"] == [pytest.approx(least, abs=2e-3)]


def test_sweep_pairs_outside_the_range_are_not_judged(tmp_path):
    # pair 4 ends at 570 MHz and pair 23 starts band 24 at 1040 MHz, both with 0.1 of overlap
    table = with_spans({4: 30.0, 23: 30.0})
    assert min(judged_overlaps(table).values()) == pytest.approx(0.5)
    assert run_sweep(tmp_path, table)["overlap_min"] == [pytest.approx(0.5, abs=2e-3)]


def test_sweep_empty_fine_range_is_no_overlap(tmp_path):
    table = with_spans({22: 0.0})
    figures = run_sweep(tmp_path, table)
    assert figures["overlap_min"] == [pytest.approx(0.0, abs=1e-9)]


# mid-band frequencies are 465 MHz + 25 MHz x band, shifted by 6 MHz either way
@pytest.mark.parametrize("first_mhz, band_1ghz, band_600", [(434.0, 22, 6), (446.0, 21, 5)],
                         ids=["nearest_above", "nearest_below"])
def test_sweep_band_choice_either_side(tmp_path, first_mhz, band_1ghz, band_600):
    table = with_spans({}, first_mhz=first_mhz)
    assert (nearest_band(table, 1000), nearest_band(table, 600)) == (band_1ghz, band_600)
    figures = run_sweep(tmp_path, table)
    assert figures["band_1ghz"] == [band_1ghz]
    assert figures["band_600mhz"] == [band_600]
    assert figures["fine_lsb_khz"] == [pytest.approx(
        (table[1][band_1ghz] - table[0][band_1ghz]) / 1.023, rel=1e-3)]
    assert figures["f_600_mhz"] == [pytest.approx(frequency(table, band_600, 512), rel=1e-4)]


# band 0's fine span sets the first guess: 80 and 78 MHz land it at band 3, below the first band to reach
# 600 MHz, and 30 MHz at band 9, from where it walks down to band 4. At 80 MHz the guess falls exactly on
# the step from band 2 to band 3, where a reading 1 ppm off decides, and the deck with kicked jobs starts
# one band lower (listed miss)
@pytest.mark.parametrize("span_0, first_swept", [
    pytest.param(80.0, 3, marks=pytest.mark.xfail(strict=True, reason="guess on a band boundary")),
    (78.0, 3), (30.0, 4)], ids=["guess_low", "guess_low_clear", "guess_high"])
def test_sweep_first_band_from_either_side(tmp_path, span_0, first_swept):
    table = with_spans({0: span_0})
    assert sweep_bounds(table)[0] == 4
    figures = run_sweep(tmp_path, table)
    done = jobs(figures)
    assert len(set(done)) == len(done), "a code measured twice"
    assert min(band for band, fine, offset in done if fine == 0 and band > 0) == first_swept
    assert figures["overlap_min"] == [pytest.approx(0.5, abs=2e-3)]
    assert figures["band_1ghz"] == [nearest_band(table, 1000)]
    assert figures["band_600mhz"] == [nearest_band(table, 600)]


# in the nominal table the sweep judges bands 5 to 26 and band 27 is the band-step job above band 23
@pytest.mark.parametrize("band, missing", [
    (0, {"f_low_mhz", "overlap_min", "band_1ghz", "band_600mhz"}),
    (10, {"overlap_min", "band_1ghz", "band_600mhz"}),
    (27, {"band_step_mhz"}),
    (63, {"f_high_mhz"}),
])
def test_sweep_ring_dead_in_one_band(tmp_path, band, missing):
    figures = run_sweep(tmp_path, NOMINAL, stop=band_condition(band))
    assert {name for name in SWEEP_FIGURES + HELD_FIGURES if name not in figures} == missing
    if band != 0:
        assert figures["f_low_mhz"] == [pytest.approx(NOMINAL[0][0], rel=1e-4)]
    assert figures["f_600_mhz"] == [pytest.approx(frequency(NOMINAL, nearest_band(NOMINAL, 600), 512), rel=1e-4)]


@pytest.mark.parametrize("output", ["stopped", "missing"])
def test_sweep_ring_never_runs(tmp_path, output):
    if output == "stopped":
        figures = run_sweep(tmp_path, NOMINAL, stop="1")
    else:
        # outp then hangs on the kick source alone, so every operating point fails
        circuit = [line for line in osc_circuit(NOMINAL) if not line.startswith(("boutp", "vkick"))]
        control = [measure_block("osc.sp", "BAND SWEEP"), measure_block("osc.sp", "BAND FIGURES")]
        figures = run_deck(tmp_path, circuit, control, exit_code=1)
    for name in SWEEP_FIGURES + HELD_FIGURES:
        assert name not in figures, name


# band 0 at 300 and 340 MHz has one rising crossing from 1.5 to 5.5 ns, so both band 0 jobs run again to
# 13 ns, and no measure may fail on the way, because signoff voids a run with a failed measure that other
# lines use
def test_sweep_slow_band_from_the_long_run(tmp_path):
    table = band_table(first_mhz=300.0, steps_mhz=[40.0] + [21.0] * 62, spans_mhz=[40.0] + [44.0] * 63)
    deck = tmp_path / "sweep.sp"
    deck.write_text("\n".join(["Synthetic waveforms", *osc_circuit(table), ".control", "set num_threads=1",
                               measure_block("osc.sp", "BAND SWEEP"), measure_block("osc.sp", "BAND FIGURES"),
                               JOB_ECHO, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0
    assert "failed" not in (result.stdout + result.stderr).lower()
    figures = printed_figures(result.stdout)
    done = jobs(figures)
    assert done[:2] == [(0, 0, 0.0), (0, FINE_FULL, 0.0)]
    assert len(set(done)) == len(done), "a code measured twice"
    assert figures["f_low_mhz"] == [pytest.approx(300.0, rel=1e-4)]
    assert figures["band_1ghz"] == [nearest_band(table, 1000)]
    assert figures["overlap_min"] == [pytest.approx(min(judged_overlaps(table).values()), abs=2e-3)]


@pytest.mark.parametrize("first_mhz", [1100.0, 300.0], ids=["every_band_above", "every_band_below"])
def test_sweep_with_no_judged_pair(tmp_path, first_mhz):
    table = band_table(first_mhz=first_mhz, steps_mhz=1.0, spans_mhz=2.0)
    assert not judged_overlaps(table)
    figures = run_sweep(tmp_path, table)
    assert "overlap_min" not in figures
    assert figures["f_low_mhz"] == [pytest.approx(table[0][0], rel=1e-4)]
    assert figures["f_high_mhz"] == [pytest.approx(table[1][63], rel=1e-4)]


def test_sweep_failed_run_in_one_band(tmp_path):
    # the aborted transient leaves an empty plot, and ngspice exits with 0 because later runs pass
    figures = run_sweep(tmp_path, NOMINAL, fail=f"{band_condition(12)} * (v(fine) < 0.5)")
    for name in ["overlap_min", "band_1ghz", "band_600mhz"]:
        assert name not in figures, name
    assert figures["f_low_mhz"] == [pytest.approx(NOMINAL[0][0], rel=1e-4)]


@pytest.mark.parametrize("gain", [0.6, -0.3, 0.0])
def test_held_points_gain_and_sign(tmp_path, gain):
    figures = run_sweep(tmp_path, NOMINAL, gain=gain)
    f_600 = frequency(NOMINAL, nearest_band(NOMINAL, 600), 512)
    assert figures["g_per_volt_600"] == [pytest.approx(gain, abs=2e-3)]
    assert figures["f_hold_low_mhz"] == [pytest.approx(f_600 * math.exp(-0.34 * gain), rel=1e-4)]


def test_held_point_ring_stops_low(tmp_path):
    figures = run_sweep(tmp_path, NOMINAL, stop="v(tune) < -0.3")
    assert "f_hold_low_mhz" not in figures
    assert figures["f_600_mhz"] == [pytest.approx(frequency(NOMINAL, nearest_band(NOMINAL, 600), 512), rel=1e-4)]
    assert figures["g_per_volt_600"] == [pytest.approx(0.6, rel=2e-3)]


@pytest.mark.parametrize("supply", [False, "reversed"], ids=["missing", "reversed"])
def test_power_from_a_missing_or_reversed_supply(tmp_path, supply):
    circuit = osc_circuit(NOMINAL, supply=bool(supply))
    if supply == "reversed":
        circuit = [line.replace("bload vdd 0", "bload 0 vdd") for line in circuit]
    control = [measure_block("osc.sp", "BAND SWEEP"), measure_block("osc.sp", "BAND FIGURES")]
    figures = run_deck(tmp_path, circuit, control)
    assert "power_600_mw" not in figures
    assert figures["f_600_mhz"] == [pytest.approx(frequency(NOMINAL, nearest_band(NOMINAL, 600), 512), rel=1e-4)]


# VPROP CAPACITANCE

def run_capacitance(tmp_path, exit_code=0, **options):
    return run_deck(tmp_path, osc_circuit(NOMINAL, **options), [measure_block("osc.sp", "VPROP CAPACITANCE")],
                    exit_code)


@pytest.mark.parametrize("cap_ff", [60.0, 138.0])
def test_vprop_capacitance_known_answer(tmp_path, cap_ff):
    assert run_capacitance(tmp_path, cap_ff=cap_ff)["vprop_cap_ff"] == [pytest.approx(cap_ff, rel=1e-4)]


def test_vprop_capacitance_missing_source(tmp_path):
    assert "vprop_cap_ff" not in run_capacitance(tmp_path, offset_source=False)


def test_vprop_capacitance_failed_operating_point(tmp_path):
    assert "vprop_cap_ff" not in run_capacitance(tmp_path, exit_code=1, fail="1")


# STEP OF VPROP

STEP_BAND = 21


def run_step(tmp_path, **options):
    control = [f"let b1g = {STEP_BAND}", measure_block("osc.sp", "STEP OF VPROP")]
    return run_deck(tmp_path, osc_circuit(NOMINAL, **options), control)


# Period averages placed at mid-period, joined by straight lines from the step, read a 2 ns pole up to
# 6% long at 1 GHz.
@pytest.mark.parametrize("tau_ns, tolerance", [(2.0, 0.08), (4.0, 0.03)])
@pytest.mark.parametrize("gain", [0.6, -0.6])
def test_step_known_answer(tmp_path, tau_ns, tolerance, gain):
    figures = run_step(tmp_path, tau=tau_ns * 1e-9, gain=gain)
    assert figures["prop_tau_ns"] == [pytest.approx(tau_ns, rel=tolerance)]
    assert figures["g_step_per_volt"] == [pytest.approx(gain, rel=3e-3)]
    # enable crosses half supply at 0.25 ns and the ring starts a quarter period below zero
    f_ghz = frequency(NOMINAL, STEP_BAND, 512) / 1e3
    assert figures["startup_ns"] == [pytest.approx(0.25 / f_ghz - 0.05, abs=0.02)]


def test_step_ring_deaf_to_vprop(tmp_path):
    figures = run_step(tmp_path, gain=0.0)
    assert "prop_tau_ns" not in figures
    assert figures["g_step_per_volt"] == [pytest.approx(0.0, abs=1e-3)]


@pytest.mark.parametrize("stop", ["1", "time > 20n"], ids=["never_runs", "stops_after_step"])
def test_step_ring_not_running(tmp_path, stop):
    figures = run_step(tmp_path, stop=stop)
    assert "prop_tau_ns" not in figures
    assert "g_step_per_volt" not in figures
    assert ("startup_ns" in figures) == (stop != "1")


@pytest.mark.parametrize("tau_ns", [30.0, 150.0])
def test_step_slow_pole_fails(tmp_path, tau_ns):
    figures = run_step(tmp_path, tau=tau_ns * 1e-9)
    assert figures.get("prop_tau_ns", [math.inf])[-1] > 8


# an 8.5 ns pole is still 3 to 5% short of its end 25 to 30 ns after the step
def test_step_pole_just_above_the_limit(tmp_path):
    assert last(run_step(tmp_path, tau=8.5e-9), "prop_tau_ns") > 8


# CODE STEP

CODE_STEP_FIGURES = ["code_step_1ghz_error_pct", "code_step_carry_error_pct", "code_step_error_pct"]


def code_step(tmp_path, before=(), step_band=STEP_BAND, **options):
    """The code-step block with no fine range read on the band, so that its boundary steps do not run."""
    control = [*before, f"let b1g = {step_band}", "let f0 = vector(64) * 0", "let f1 = vector(64) * 0",
               measure_block("osc.sp", "CODE STEPS")]
    return run_deck(tmp_path, osc_circuit(NOMINAL, **options), control)


def test_code_step_of_an_instant_ring_is_zero(tmp_path):
    figures = code_step(tmp_path)
    for name in CODE_STEP_FIGURES:
        assert last(figures, name) < 0.003, name


@pytest.mark.parametrize("share", [0.01, 0.02])
def test_code_step_reads_the_residual_100_ns_after_the_step(tmp_path, share):
    # the ring is short by share x exp(-t / 100 ns) after fsel7 rises at 3 ns in both steps; the window is
    # 97.5 to 102.5 ns after it, where the mean residual is share x exp(-1) within 0.1%
    figures = code_step(tmp_path, slow=("fsel7", share, 100e-9))
    for name in CODE_STEP_FIGURES:
        assert last(figures, name) == pytest.approx(100 * share * math.exp(-1.0), rel=0.03), name


# A line that rises in one step alone: band5 from band 31 to 32 but not across the carry from 15 to 16,
# and band4 across the carry but not from band 21 to 22. The row reads the larger error either way.
@pytest.mark.parametrize("step_band, line, slow_step", [(31, "band5", "code_step_1ghz_error_pct"),
                                                         (21, "band4", "code_step_carry_error_pct")],
                         ids=["slow_1ghz_step", "slow_carry"])
def test_code_step_takes_the_larger_error(tmp_path, step_band, line, slow_step):
    figures = code_step(tmp_path, step_band=step_band, slow=(line, 0.02, 100e-9))
    quick_step = [name for name in CODE_STEP_FIGURES[:2] if name != slow_step][0]
    assert last(figures, slow_step) == pytest.approx(2 * math.exp(-1.0), rel=0.03)
    assert last(figures, quick_step) < 0.003
    assert last(figures, "code_step_error_pct") == pytest.approx(2 * math.exp(-1.0), rel=0.03)


# band 63 has no next band, so the step from the 1.0 GHz band cannot run and the row gets no figure
def test_code_step_without_a_next_band(tmp_path):
    figures = code_step(tmp_path, step_band=63)
    assert "code_step_1ghz_error_pct" not in figures
    assert "code_step_error_pct" not in figures
    assert last(figures, "code_step_carry_error_pct") < 0.003




# BOUNDARY STEP

BOUNDARY_FIGURES = ["boundary_down_lsb", "boundary_up_lsb", "boundary_settle_lsb"]
# the step and the window of the block: lines change from 3 to 3.05 ns, and the mean runs from 13 to 33 ns
BOUNDARY_EDGE = 3.025e-9


def boundary_step(tmp_path, before=(), band=STEP_BAND, ends=None, **options):
    """The code-step block on the stand-in ring, with the sweep's fine 0 and fine 1023 ends of the band (the
    table's unless ends gives them), so that its boundary steps run beside the handover steps."""
    low, high = NOMINAL
    f_start, f_end = (low[band], high[band]) if ends is None else ends
    control = [*before, f"let b1g = {band}", "let f0 = vector(64) * 0", "let f1 = vector(64) * 0",
               f"let f0[{band}] = {f_start}", f"let f1[{band}] = {f_end}", measure_block("osc.sp", "CODE STEPS")]
    return run_deck(tmp_path, osc_circuit(NOMINAL, **options), control)


def lsb_mhz(band=STEP_BAND):
    low, high = NOMINAL
    return (high[band] - low[band]) / FINE_FULL


def boundary_error_lsb(share, tau, fine):
    """Mean shortfall share x exp(-(t - edge) / tau) over the window, at the frequency of the code, in LSB."""
    window = 20e-9
    start, end = 13e-9 - BOUNDARY_EDGE, 33e-9 - BOUNDARY_EDGE
    mean = tau / window * (math.exp(-start / tau) - math.exp(-end / tau))
    return abs(share) * frequency(NOMINAL, STEP_BAND, fine) * mean / lsb_mhz()


def share_for(error_lsb, tau):
    return error_lsb / boundary_error_lsb(1.0, tau, 511)


def test_boundary_step_of_an_instant_ring_is_zero(tmp_path):
    figures = boundary_step(tmp_path)
    for name in BOUNDARY_FIGURES:
        assert last(figures, name) < 0.05, name


# fine5 rises in the step down (512 to 511) and falls in the step up, so a slow fine5 leaves the same
# residual in both; 2 LSB and 0.5 LSB, with a short and a long tail, and a ring that runs fast instead
@pytest.mark.parametrize("error_lsb, tau_ns, sign", [(2.0, 10, 1), (0.5, 100, 1), (2.0, 10, -1)],
                         ids=["2lsb_10ns", "half_lsb_100ns", "fast_2lsb_10ns"])
def test_boundary_step_known_answer(tmp_path, error_lsb, tau_ns, sign):
    tau = tau_ns * 1e-9
    share = sign * share_for(error_lsb, tau)
    figures = boundary_step(tmp_path, slow=("fine5", share, tau))
    assert last(figures, "boundary_down_lsb") == pytest.approx(boundary_error_lsb(share, tau, 511), rel=0.05)
    assert last(figures, "boundary_up_lsb") == pytest.approx(boundary_error_lsb(share, tau, 512), rel=0.05)
    assert last(figures, "boundary_settle_lsb") == pytest.approx(error_lsb, rel=0.05)


# a line that acts late on one edge only: the row reads the larger error whichever step it is
@pytest.mark.parametrize("edge, slow_step, quick_step", [("rise", "boundary_down_lsb", "boundary_up_lsb"),
                                                         ("fall", "boundary_up_lsb", "boundary_down_lsb")])
def test_boundary_step_takes_the_larger_error(tmp_path, edge, slow_step, quick_step):
    tau = 10e-9
    figures = boundary_step(tmp_path, slow=("fine5", share_for(3.0, tau), tau, edge))
    assert last(figures, slow_step) == pytest.approx(3.0, rel=0.05)
    assert last(figures, quick_step) < 0.05
    assert last(figures, "boundary_settle_lsb") == pytest.approx(3.0, rel=0.05)


# the other units' lines do not change in either step, so a slow unit 9 reads nothing; unit 7's sel line
# rises in the step down only when it is the one that acts
def test_boundary_step_reads_the_unit_lines(tmp_path):
    tau = 10e-9
    figures = boundary_step(tmp_path, slow=("fsel9", share_for(3.0, tau), tau))
    assert last(figures, "boundary_settle_lsb") < 0.05
    figures = boundary_step(tmp_path, slow=("fsel7", share_for(3.0, tau), tau, "rise"))
    assert last(figures, "boundary_down_lsb") == pytest.approx(3.0, rel=0.05)




# CODE STEP AND BOUNDARY STEP: no figure from a mismatch sample or from a ring that stops inside the window
# (97.5 to 102.5 ns after the code step, 13 to 33 ns in the boundary step)
STEP_BLOCKS = [(code_step, CODE_STEP_FIGURES, "time > 50e-9"), (boundary_step, BOUNDARY_FIGURES, "time > 20e-9")]


@pytest.mark.parametrize("block, names, stop", STEP_BLOCKS, ids=["code_step", "boundary_step"])
def test_step_block_is_left_out_of_mismatch_samples(tmp_path, block, names, stop):
    # an operating point first, since batch ngspice fails a deck that simulates nothing
    figures = block(tmp_path, before=["op", "destroy all"], mismatch=1)
    for name in names:
        assert name not in figures, name


# and the handover step's ring stopping 1.5 ns into its 5 ns window, where a mean would still be read
@pytest.mark.parametrize("block, names, stop", STEP_BLOCKS + [(code_step, CODE_STEP_FIGURES, "time > 102e-9")],
                         ids=["code_step", "boundary_step", "code_step_inside_window"])
def test_step_block_of_a_ring_that_stops_prints_nothing(tmp_path, block, names, stop):
    figures = block(tmp_path, stop=stop)
    for name in names:
        assert name not in figures, name


# a band whose fine range the sweep did not read, or read empty or inverted, has no LSB
@pytest.mark.parametrize("ends", [(0.0, 0.0), (950.0, 950.0), (1000.0, 950.0)], ids=["missing", "empty", "inverted"])
def test_boundary_step_without_an_lsb_prints_nothing(tmp_path, ends):
    figures = boundary_step(tmp_path, before=["op", "destroy all"], ends=ends)
    for name in BOUNDARY_FIGURES:
        assert name not in figures, name
