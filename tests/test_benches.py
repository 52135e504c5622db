import numpy as np
import pytest

from guelo import loop, wake
from guelo import loopbench as lb

VDD = 1.8


def synthetic_run(t_wake, t_stop, error_of, t_gear=1.0e-6, t_locked=3.0e-6, gear_at_start=0.0,
                  supply_ma=2.0, first=10e-9):
    """Reference edges every 20 ns from first and divider edges offset by error_of(t)."""
    t = np.arange(0, t_stop + 1e-12, 50e-12)  # commensurate with the 1 ns clock below
    ref = np.arange(first, t_stop - 10e-9, 20e-9)
    fdiv = np.array([edge + error_of(edge) for edge in ref if edge > t_wake + 5e-9])
    gear = np.where(t >= t_gear, VDD, gear_at_start)
    locked = np.where(t >= t_locked, VDD, 0.0)
    data = {"time": t, "v(gear)": gear, "v(locked)": locked, "i(vdda)": np.full(t.size, -supply_ma * 1e-3)}
    return {"t": t, "data": data, "ref": ref, "fdiv": fdiv}


def decaying(start, tau=0.3e-6, t0=0.0):
    return lambda time: start * np.exp(-(time - t0) / tau)


def test_wake_figures_known_answer():
    run = synthetic_run(wake.RUN_WAKE, 1.2e-6, decaying(1e-9, tau=0.15e-6, t0=wake.RUN_WAKE), t_gear=0.8e-6)
    figures = wake.transistor_figures(run, VDD, wake.RUN_WAKE)
    # 1 ns decaying with 0.15 us reaches 200 ps after 0.15 us x ln 5 = 0.241 us
    assert figures["relock_us"] == pytest.approx(0.241, abs=0.025)
    first_edge = run["ref"][run["ref"] > wake.RUN_WAKE][0]
    assert figures["first_error_n20_ps"] == pytest.approx(1000 * np.exp(-(first_edge - wake.RUN_WAKE) / 0.15e-6),
                                                          rel=0.02)
    assert figures["peak_error_ps"] == pytest.approx(1000 * np.exp(-(first_edge + 20e-9 - wake.RUN_WAKE) / 0.15e-6),
                                                     rel=0.02)
    assert figures["slips"] == 0
    assert figures["gear_tracking"] == 1
    assert figures["gear_changes"] == 1
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["tracking_at_us"] == pytest.approx(0.8 - wake.RUN_WAKE * 1e6, abs=0.01)


def test_wake_lag_and_lead_give_opposite_first_errors():
    lag = wake.transistor_figures(synthetic_run(wake.RUN_WAKE, 1.2e-6, decaying(1e-9, t0=wake.RUN_WAKE)), VDD, wake.RUN_WAKE)
    lead = wake.transistor_figures(synthetic_run(wake.RUN_WAKE, 1.2e-6, decaying(-1e-9, t0=wake.RUN_WAKE)), VDD, wake.RUN_WAKE)
    assert lag["first_error_n20_ps"] > 0 > lead["first_error_n20_ps"]


def test_wake_figures_are_timed_from_the_run_wake():
    run = synthetic_run(wake.T_WAKE, 1.2e-6, decaying(1e-9, tau=0.15e-6, t0=wake.T_WAKE), t_gear=0.8e-6)
    early = wake.transistor_figures(run, VDD, wake.RUN_WAKE)
    late = wake.transistor_figures(run, VDD, wake.T_WAKE)
    assert early["tracking_at_us"] - late["tracking_at_us"] == pytest.approx(wake.RUN_SHIFT * 1e6, abs=1e-6)
    assert early["relock_us"] - late["relock_us"] == pytest.approx(wake.RUN_SHIFT * 1e6, abs=1e-6)


def test_wake_run_timing_matches_the_settling_run():
    assert wake.BURST_WAKE == pytest.approx(27.5e-9)
    assert wake.RUN_WAKE == pytest.approx(20.5e-9)
    assert wake.RUN_SHIFT == pytest.approx(62.5e-9)
    assert wake.SHORT_EDGES[wake.SHORT_BURST] == pytest.approx(48e-9)


# FIRST ERROR AT EACH RATIO

def test_first_error_figures_known_answer():
    figures = wake.first_error_figures({12: -206e-12, 16: 141e-12, 20: 351e-12})
    assert figures["first_error_n12_ps"] == pytest.approx(-206)
    assert figures["first_error_n16_ps"] == pytest.approx(141)
    assert figures["first_error_n20_ps"] == pytest.approx(351)
    assert figures["first_error_ps"] == pytest.approx(351)


@pytest.mark.parametrize("errors, answer", [
    ({12: -0.9e-9, 16: 0.3e-9, 20: 0.5e-9}, -900),
    ({12: 0.3e-9, 16: 0.5e-9, 20: -0.9e-9}, -900),
    ({12: 0.9e-9, 16: -0.3e-9, 20: -0.5e-9}, 900),
    ({12: -0.5e-9, 16: -0.3e-9, 20: 0.9e-9}, 900),
])
def test_first_error_figures_largest_magnitude_with_sign(errors, answer):
    assert wake.first_error_figures(errors)["first_error_ps"] == pytest.approx(answer)


@pytest.mark.parametrize("errors", [{12: 1e-10, 16: 1e-10}, {16: 1e-10, 20: 1e-10}, {}])
def test_first_error_figures_missing_run_fails(errors):
    with pytest.raises(ValueError):
        wake.first_error_figures(errors)


def ring(band, fine):
    """A ring of 440 MHz at band 0, 22 MHz a band and 43 kHz a fine code, linear in both."""
    return 440e6 + 22e6 * band + 43e3 * (fine - 512)


TABLE = ((0, ring(0, 512)), (24, ring(24, 512)), (25, ring(25, 512)), (63, ring(63, 512)))


def test_local_band_step_known_answer():
    assert wake.local_band_step(TABLE, 10) == pytest.approx(22e6)
    assert wake.local_band_step(((0, 400e6), (10, 600e6), (20, 900e6)), 15) == pytest.approx(30e6)


@pytest.mark.parametrize("target", [600e6, 800e6, 611e6])
def test_short_codes_hit_the_target(monkeypatch, target):
    measured = []

    def frequency(corner, band, fine, tag):
        measured.append((band, fine))
        return ring(band, fine), 8.0

    monkeypatch.setattr(wake.lb, "open_loop_frequency", frequency)
    codes, cpu = wake.short_codes(None, TABLE, 43e3, 22e6, target, 12, 3)
    assert ring(codes.band, codes.fine) == pytest.approx(target, abs=22e3)
    assert wake.FINE_RANGE[0] <= codes.fine <= wake.FINE_RANGE[1]
    assert (codes.n, codes.gain) == (12, 3)
    assert cpu == pytest.approx(8.0 * len(measured))


def test_short_codes_move_the_band_when_the_fine_code_leaves_its_range(monkeypatch):
    # the table's band 0 runs 30 MHz fast, so its guess is a band low and the fine code would need 980; its
    # local band step reads 6% low, which leaves the fine code within 0.1% of the target
    table = ((0, ring(0, 512) + 30e6),) + TABLE[1:]
    seen = []

    def frequency(corner, band, fine, tag):
        seen.append(band)
        return ring(band, fine), 8.0

    monkeypatch.setattr(wake.lb, "open_loop_frequency", frequency)
    codes, cpu = wake.short_codes(None, table, 43e3, 22e6, ring(7, 900), 12, 3)
    assert len(seen) == 2 and seen[1] == seen[0] + 1
    assert ring(codes.band, codes.fine) == pytest.approx(ring(7, 900), rel=1e-3)


def test_short_codes_fail_when_no_band_holds_the_target(monkeypatch):
    monkeypatch.setattr(wake.lb, "open_loop_frequency", lambda corner, band, fine, tag: (ring(band, fine), 8.0))
    with pytest.raises(wake.lb.BenchError):
        wake.short_codes(None, TABLE, 43e3, 22e6, 200e6, 12, 3)


def test_wake_relock_ignores_the_unfinished_last_cycle():
    run = synthetic_run(wake.RUN_WAKE, 0.52e-6, decaying(1e-9, tau=0.05e-6, t0=wake.RUN_WAKE), t_gear=0.3e-6)
    keep = run["t"] <= run["ref"][-1] + 5e-9
    run["t"] = run["t"][keep]
    run["data"] = {name: values[keep] for name, values in run["data"].items()}
    figures = wake.transistor_figures(run, VDD, wake.RUN_WAKE)
    assert figures["relock_us"] == pytest.approx(0.05 * np.log(5), abs=0.025)


def test_wake_gear_already_tracking_is_no_gear_change():
    run = synthetic_run(wake.RUN_WAKE, 1.2e-6, decaying(1e-9, t0=wake.RUN_WAKE), gear_at_start=VDD)
    figures = wake.transistor_figures(run, VDD, wake.RUN_WAKE)
    assert figures["gear_tracking"] == 0


def test_wake_gear_late_has_no_power():
    run = synthetic_run(wake.RUN_WAKE, 1.2e-6, decaying(1e-9, t0=wake.RUN_WAKE),
                        t_gear=1.2e-6 - wake.POWER_WINDOW + 10e-9)
    figures = wake.transistor_figures(run, VDD, wake.RUN_WAKE)
    assert figures["gear_tracking"] == 0
    assert "power_mw" not in figures


def test_wake_run_stops_after_the_settling_gear_change():
    settle = synthetic_run(wake.T_WAKE, wake.SETTLE_STOP, lambda time: 0.0, t_gear=0.7e-6)
    assert wake.run_stop(settle, VDD) == pytest.approx(0.7e-6 - wake.RUN_SHIFT + wake.GEAR_MARGIN + wake.POWER_WINDOW, abs=1e-9)
    never = synthetic_run(wake.T_WAKE, wake.SETTLE_STOP, lambda time: 0.0, t_gear=9e-6)
    assert wake.run_stop(never, VDD) == wake.LONGEST_RUN


def test_wake_settling_lock_known_answer():
    run = synthetic_run(wake.T_WAKE, wake.SETTLE_STOP, decaying(1e-9, tau=0.15e-6, t0=wake.T_WAKE))
    figures = wake.settling_figures(run, VDD)
    assert figures["locked"] == 1
    assert figures["settling_locked_at_us"] == pytest.approx(3.0 - wake.T_WAKE * 1e6, abs=0.01)
    assert figures["settling_gear_changes"] == 1


def test_wake_without_lock_flag_is_not_locked():
    run = synthetic_run(wake.T_WAKE, 3.6e-6, decaying(1e-9, t0=wake.T_WAKE), t_locked=9e-6)
    assert wake.settling_figures(run, VDD)["locked"] == 0


def test_wake_standing_error_is_not_locked_and_has_no_relock():
    run = synthetic_run(wake.T_WAKE, 3.6e-6, lambda time: 600e-12)
    assert wake.settling_figures(run, VDD)["locked"] == 0
    assert "relock_us" not in wake.transistor_figures(run, VDD, wake.T_WAKE)


def test_wake_missing_divider_edges_fail():
    run = synthetic_run(wake.RUN_WAKE, 3.6e-6, decaying(1e-9, t0=wake.RUN_WAKE))
    run["fdiv"] = run["fdiv"][:1]
    with pytest.raises(Exception):
        wake.transistor_figures(run, VDD, wake.RUN_WAKE)


def with_clock(run, vdd=VDD, ratio=20):
    """A clock with ratio rising edges evenly spaced in each divider period, a quarter period off its edges."""
    t = run["t"]
    phase = np.interp(t, run["fdiv"], np.arange(run["fdiv"].size))
    run["data"]["v(clk_out)"] = vdd / 2 * (1 + np.sin(2 * np.pi * (ratio * phase - 0.25)))
    return run


def step_error(time):
    return -1e-9 * np.exp(-(time - loop.STEP_AT) / 0.1e-6) if time >= loop.STEP_AT else 0.0


REF_PHASE = loop.FIRST_EDGE % 20e-9     # the bench's reference grid after its start burst


def transistor_run(error_of=step_error, t_gear=0.0, ratio=20):
    run = synthetic_run(loop.FIRST_EDGE - 20e-9, loop.STOP, error_of, t_gear=t_gear, first=REF_PHASE)
    return with_clock(run, ratio=ratio)


def test_loop_transistor_figures_known_answer():
    figures = loop.transistor_figures(transistor_run(), VDD)
    assert figures["slips"] == 0
    first_after = REF_PHASE + 20e-9 * np.ceil((loop.STEP_AT - REF_PHASE) / 20e-9)
    assert figures["step_error_ps"] == pytest.approx(-1000 * np.exp(-(first_after - loop.STEP_AT) / 0.1e-6),
                                                     rel=0.01)
    assert figures["step_correction"] == 1
    assert figures["window_error_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["div_count_min"] == figures["div_count_max"] == 20
    assert figures["spur_dbc"] < -100


def test_loop_growing_step_error_is_no_correction():
    grows = lambda time: -1e-9 * (1 + (time - loop.STEP_AT) / 0.1e-6) if time >= loop.STEP_AT else 0.0
    assert loop.transistor_figures(transistor_run(grows), VDD)["step_correction"] == 0


def test_loop_window_error_is_read_at_the_window_start():
    standing = lambda time: 15e-12 if time < loop.STEP_AT else step_error(time)
    assert loop.transistor_figures(transistor_run(standing), VDD)["window_error_ps"] == pytest.approx(15, rel=1e-6)


def test_loop_not_tracking_has_no_spur():
    figures = loop.transistor_figures(transistor_run(t_gear=9e-6), VDD)
    assert "spur_dbc" not in figures


def test_loop_settling_lock_after_the_wake():
    settle = decaying(1e-9, tau=0.1e-6, t0=loop.T_WAKE)
    run = synthetic_run(loop.T_WAKE, loop.SETTLE_STOP, settle)
    figures = loop.settling_figures(run, VDD)
    assert figures["locked"] == 1
    assert figures["settling_slips"] == 0
    assert figures["settling_locked_at_us"] == pytest.approx(3.0 - loop.T_WAKE * 1e6, abs=0.01)
    unlocked = synthetic_run(loop.T_WAKE, loop.SETTLE_STOP, settle, t_locked=9e-6)
    assert loop.settling_figures(unlocked, VDD)["locked"] == 0


def test_loop_divider_count_is_read_from_the_clock():
    figures = loop.transistor_figures(transistor_run(ratio=21), VDD)
    assert figures["div_count_min"] == figures["div_count_max"] == 21


@pytest.mark.parametrize("lag", [0.2e-9, 3e-9])
def test_loop_run_closes_the_tenth_cycle_after_the_step(lag):
    shifts = [(loop.FIRST_EDGE - 5e-9, lag), (loop.STEP_AT, loop.STEP)]
    ref = lb.reference_edges(loop.STOP + 40e-9, lb.EARLY_EDGE, lb.START_BURST)
    ref = ref + np.array([sum(delay for t_from, delay in shifts if edge >= t_from) for edge in ref])
    after = ref[ref >= loop.STEP_AT][:loop.STEP_CYCLES]
    assert after[-1] + 10e-9 <= loop.STOP
    assert ref[(ref > loop.WINDOW_END - 5e-9) & (ref < loop.STOP - 1e-9)].size >= loop.STEP_CYCLES + 1

