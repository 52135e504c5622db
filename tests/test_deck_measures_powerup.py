import math

import pytest

from guelo import loopbench as lb

from test_deck_measures import VDD, measure_block, run_deck

RAMP = 1e-6
COUNT_FROM = 2.16e-6
COUNT_TO = 2.17e-6
WAKE = 2.02e-6
F_SETTLED_MHZ = 1000.0
ND_SETTLED = 0.8
VTO = 0.4
SEARCH_FINE = 256
# a fine code away from the search code moves the stand-in ring by this share a code
FINE_SHARE = 1e-4


def ramp_deficit(tau, at):
    """Share by which a first-order lag of time constant tau trails a 0 to 1 ramp over RAMP, at a time
    after the ramp."""
    return tau / RAMP * (1 - math.exp(-RAMP / tau)) * math.exp(-(at - RAMP) / tau)


def window_deficit(tau):
    """Mean ramp deficit over the count window, as the deck reads the window over whole periods."""
    return tau / (COUNT_TO - COUNT_FROM) * (ramp_deficit(tau, COUNT_FROM) - ramp_deficit(tau, COUNT_TO))


# STAND-IN

def powerup_circuit(ring_tau=0.4e-6, ring_sign=-1, nd_tau=0.1e-6, nd_sign=-1, stop=None, unit=True):
    """Bias-free stand-in with the deck's own sources and names. The ring runs at F_SETTLED_MHZ times
    1 + ring_sign x the deficit of a lag of ring_tau behind the supply, and 1 + FINE_SHARE x (fine code -
    SEARCH_FINE), once en has been low or the kick has passed, and stops where the B expression stop is true.
    nd is ND_SETTLED times 1 + nd_sign x the deficit of a lag of nd_tau, on the gate of a square-law unit
    xm17 (gm / id = 2 / 0.4 V) inside xosc. A supply held from the operating point leaves no deficit."""
    fine = " + ".join([f"{2 ** bit}*v(fine{bit})" for bit in range(6)] + [f"64*v(fon{unit})" for unit in range(15)])
    running = "(v(en) > 0.9) * (v(armed) > 0.5)"
    if stop is not None:
        running += f" * (1 - ({stop}))"
    circuit = [".param vdd=1.8", ".csparam vddc = {vdd}", ".option method=trap",
               "vsup vdd 0 pwl(0 0 1u {vdd})", "vbias vddbias 0 pwl(0 0 1u {vdd})", "rbias vddbias 0 1k",
               "vbuf vddbuf 0 pwl(0 0 1u {vdd})", "rbuf vddbuf 0 1k",
               "ven enr 0 pwl(0 0 2.02u 0 2.0201u {vdd})", "ren enr en 1k",
               "ikick outn outp pwl(0 0 1 0)", *lb.osc_sources(0, 0, VDD),
               "rlag vdd lag 1k", f"clag lag 0 {ring_tau / 1e3:.6e}",
               "rndlag vdd ndlag 1k", f"cndlag ndlag 0 {nd_tau / 1e3:.6e}",
               f"bfine fine 0 v = ({fine}) / {VDD}",
               f"bfreq freq 0 v = {F_SETTLED_MHZ} * (1 + {ring_sign} * (1 - v(lag) / {VDD}))"
               f" * (1 + {FINE_SHARE} * (v(fine) - {SEARCH_FINE}))",
               # phase in cycles: 1 mA per MHz into 1 nF
               f"bphase 0 phase i = 1e-3 * v(freq) * {running}", "cphase phase 0 1n", "rphase phase 0 1e12",
               "barm 0 armed i = (time > 0) * (v(armed) < 1) * ((v(en) < 0.9) * 1e-2 + abs(i(vkick)) * 1e4)",
               "carm armed 0 1p", "rarm armed 0 1e12",
               "boutp outp_drive 0 v = 0.9 + 0.4 * asin(sin(6.283185307179586 * (v(phase) - 0.25))) / 1.5707963267948966",
               "vkick outp_drive outp 0",
               "boutn outn 0 v = 0.9 - 0.4 * asin(sin(6.283185307179586 * (v(phase) - 0.25))) / 1.5707963267948966",
               # triangle outputs, so a crossing interpolated between time points is exact, and a small RC
               # whose truncation error holds the steps to the ring, as the ring's own nodes do
               "rfollow outp follow 100", "cfollow follow 0 1p",
               ".model standin_n nmos level=1 vto=0.4 kp=200u",
               ".subckt sky130_fd_pr__nfet_01v8 d g s b",
               "msky130_fd_pr__nfet_01v8 d g s b standin_n w=1u l=1u",
               ".ends",
               ".subckt standin ndlag",
               f"bnd nd 0 v = {ND_SETTLED} * (1 + {nd_sign} * (1 - v(ndlag) / {VDD}))",
               "vdrain drain 0 1.8"]
    if unit:
        circuit.append("xm17 drain nd 0 0 sky130_fd_pr__nfet_01v8")
    else:
        circuit.append("rm17 drain nd 1meg")
    circuit += [".ends", "xosc ndlag standin"]
    return circuit


def run_powerup(tmp_path, exit_code=0, **options):
    return run_deck(tmp_path, powerup_circuit(**options), [measure_block("powerup.sp", "FIRST COUNT")], exit_code)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run_powerup(tmp_path_factory.mktemp("nominal"))


# RING FREQUENCY

def test_settled_run_reads_the_search_codes(nominal):
    # a code line left at its reset level (fine 512) would read 2.56% off
    assert nominal["settled_mhz"] == [pytest.approx(F_SETTLED_MHZ, rel=2e-5)]


def test_first_count_known_answer(nominal):
    expected = -100 * window_deficit(0.4e-6)
    assert expected == pytest.approx(-2.0, abs=0.05)
    assert nominal["powerup_error_pct"] == [pytest.approx(expected, abs=0.005)]
    assert nominal["first_count_mhz"] == [pytest.approx(F_SETTLED_MHZ * (1 + expected / 100), rel=5e-5)]


@pytest.mark.parametrize("ring_sign", [-1, 1], ids=["slow", "fast"])
def test_first_count_sign(tmp_path, ring_sign):
    figures = run_powerup(tmp_path, ring_tau=0.3e-6, ring_sign=ring_sign)
    expected = ring_sign * 100 * window_deficit(0.3e-6)
    assert abs(expected) > 0.5
    assert figures["powerup_error_pct"] == [pytest.approx(expected, abs=0.005)]


def test_settled_ring_reads_no_error(tmp_path):
    figures = run_powerup(tmp_path, ring_tau=1e-9)
    assert figures["powerup_error_pct"] == [pytest.approx(0.0, abs=0.003)]


# the power-up run is the only one past 50 ns, and its ring starts at 2.02 us
@pytest.mark.parametrize("stop", ["time > 2.1u", "time < 60n"], ids=["power_up_run", "settled_run"])
def test_ring_not_running_prints_no_error(tmp_path, stop):
    figures = run_powerup(tmp_path, stop=stop)
    for name in ["powerup_error_pct", "first_count_mhz", "settled_mhz"]:
        assert name not in figures, name


# ND

def test_nd_known_answer_unsettled(tmp_path):
    # a lag of 0.25 us is 1.90 mV short at the count and has not come within 0.1% by the wake
    figures = run_powerup(tmp_path, nd_tau=0.25e-6)
    expected_mv = -1e3 * ND_SETTLED * ramp_deficit(0.25e-6, COUNT_FROM)
    assert expected_mv == pytest.approx(-1.90, abs=0.01)
    assert figures["nd_error_mv"] == [pytest.approx(expected_mv, rel=2e-3)]
    assert "nd_settle_us" not in figures


@pytest.mark.parametrize("nd_sign", [-1, 1], ids=["from_below", "from_above"])
def test_nd_settle_known_answer(tmp_path, nd_sign):
    # gm / id is 5 per volt, so 0.1% is 0.2 mV: the 0.1 us lag comes within it at 1.599 us
    figures = run_powerup(tmp_path, nd_tau=0.1e-6, nd_sign=nd_sign)
    settle = RAMP + 0.1e-6 * math.log(ND_SETTLED * ramp_deficit(0.1e-6, RAMP) / 2e-4)
    assert settle == pytest.approx(1.599e-6, abs=1e-9)
    assert figures["nd_settle_us"] == [pytest.approx(settle * 1e6, abs=3e-3)]
    assert figures["nd_error_mv"][0] * nd_sign > 0


def test_nd_settle_with_a_slower_lag(tmp_path):
    figures = run_powerup(tmp_path, nd_tau=0.12e-6)
    settle = RAMP + 0.12e-6 * math.log(ND_SETTLED * ramp_deficit(0.12e-6, RAMP) / 2e-4)
    assert settle < WAKE
    assert figures["nd_settle_us"] == [pytest.approx(settle * 1e6, abs=3e-3)]


def test_missing_unit_prints_no_nd_figure(tmp_path):
    # ngspice reports the missing vector and goes on; the ring's figures do not rest on it
    figures = run_powerup(tmp_path, unit=False)
    assert "nd_settle_us" not in figures
    assert "nd_error_mv" not in figures
    assert "powerup_error_pct" in figures
