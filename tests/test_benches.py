import numpy as np
import pytest

from guelo import loop, wake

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
    run = synthetic_run(wake.T_WAKE, 1.2e-6, decaying(1e-9, tau=0.15e-6, t0=wake.T_WAKE), t_gear=0.8e-6)
    figures = wake.transistor_figures(run, VDD)
    # 1 ns decaying with 0.15 us reaches 200 ps after 0.15 us x ln 5 = 0.241 us
    assert figures["relock_us"] == pytest.approx(0.241, abs=0.025)
    first_edge = run["ref"][run["ref"] > wake.T_WAKE][0]
    assert figures["first_error_ps"] == pytest.approx(1000 * np.exp(-(first_edge - wake.T_WAKE) / 0.15e-6), rel=0.02)
    assert figures["peak_error_ps"] == pytest.approx(1000 * np.exp(-(first_edge + 20e-9 - wake.T_WAKE) / 0.15e-6),
                                                     rel=0.02)
    assert figures["slips"] == 0
    assert figures["gear_tracking"] == 1
    assert figures["gear_changes"] == 1
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["tracking_at_us"] == pytest.approx(0.8 - wake.T_WAKE * 1e6, abs=0.01)


def test_wake_lag_and_lead_give_opposite_first_errors():
    lag = wake.transistor_figures(synthetic_run(wake.T_WAKE, 1.2e-6, decaying(1e-9, t0=wake.T_WAKE)), VDD)
    lead = wake.transistor_figures(synthetic_run(wake.T_WAKE, 1.2e-6, decaying(-1e-9, t0=wake.T_WAKE)), VDD)
    assert lag["first_error_ps"] > 0 > lead["first_error_ps"]


def test_wake_relock_ignores_the_unfinished_last_cycle():
    run = synthetic_run(wake.T_WAKE, 0.52e-6, decaying(1e-9, tau=0.05e-6, t0=wake.T_WAKE), t_gear=0.3e-6)
    keep = run["t"] <= run["ref"][-1] + 5e-9
    run["t"] = run["t"][keep]
    run["data"] = {name: values[keep] for name, values in run["data"].items()}
    figures = wake.transistor_figures(run, VDD)
    assert figures["relock_us"] == pytest.approx(0.05 * np.log(5), abs=0.025)


def test_wake_gear_already_tracking_is_no_gear_change():
    run = synthetic_run(wake.T_WAKE, 1.2e-6, decaying(1e-9, t0=wake.T_WAKE), gear_at_start=VDD)
    figures = wake.transistor_figures(run, VDD)
    assert figures["gear_tracking"] == 0


def test_wake_gear_late_has_no_power():
    run = synthetic_run(wake.T_WAKE, 1.2e-6, decaying(1e-9, t0=wake.T_WAKE), t_gear=1.15e-6)
    figures = wake.transistor_figures(run, VDD)
    assert figures["gear_tracking"] == 0
    assert "power_mw" not in figures


def test_wake_run_stops_after_the_settling_gear_change():
    settle = synthetic_run(wake.T_WAKE, wake.SETTLE_STOP, lambda time: 0.0, t_gear=0.7e-6)
    assert wake.run_stop(settle, VDD) == pytest.approx(0.7e-6 + wake.GEAR_MARGIN + wake.POWER_WINDOW, abs=1e-9)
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
    assert "relock_us" not in wake.transistor_figures(run, VDD)


def test_wake_missing_divider_edges_fail():
    run = synthetic_run(wake.T_WAKE, 3.6e-6, decaying(1e-9, t0=wake.T_WAKE))
    run["fdiv"] = run["fdiv"][:1]
    with pytest.raises(Exception):
        wake.transistor_figures(run, VDD)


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
