import numpy as np
import pytest

from guelo import loop, wake

VDD = 1.8


def synthetic_run(t_wake, t_stop, error_of, t_gear=1.0e-6, t_locked=3.0e-6, gear_at_start=0.0,
                  supply_ma=2.0):
    """Reference edges every 20 ns and divider edges offset by error_of(t)."""
    t = np.arange(0, t_stop + 1e-12, 50e-12)  # commensurate with the 1 ns clock below
    ref = np.arange(10e-9, t_stop - 10e-9, 20e-9)
    fdiv = np.array([edge + error_of(edge) for edge in ref if edge > t_wake + 5e-9])
    gear = np.where(t >= t_gear, VDD, gear_at_start)
    locked = np.where(t >= t_locked, VDD, 0.0)
    data = {"time": t, "v(gear)": gear, "v(locked)": locked, "i(vdda)": np.full(t.size, -supply_ma * 1e-3)}
    return {"t": t, "data": data, "ref": ref, "fdiv": fdiv}


def decaying(start, tau=0.3e-6, t0=0.0):
    return lambda time: start * np.exp(-(time - t0) / tau)


def test_wake_figures_known_answer():
    run = synthetic_run(wake.T_WAKE, wake.T_WAKE + wake.T_RUN, decaying(1e-9, t0=wake.T_WAKE))
    figures = wake.analyse(run, VDD)
    # 1 ns decaying with 0.3 us reaches 200 ps after 0.3 us x ln 5 = 0.483 us
    assert figures["relock_us"] == pytest.approx(0.483, abs=0.025)
    assert figures["first_error_ps"] == pytest.approx(1000 * np.exp(-(run["ref"][run["ref"] > wake.T_WAKE][0]
                                                                      - wake.T_WAKE) / 0.3e-6), rel=0.02)
    assert figures["slips"] == 0
    assert figures["gear_tracking"] == 1
    assert figures["locked"] == 1
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["tracking_at_us"] == pytest.approx(1.0e-6 / 1e-6 - wake.T_WAKE * 1e6, abs=0.01)


def test_wake_lag_and_lead_give_opposite_first_errors():
    lag = wake.analyse(synthetic_run(wake.T_WAKE, 3.6e-6, decaying(1e-9, t0=wake.T_WAKE)), VDD)
    lead = wake.analyse(synthetic_run(wake.T_WAKE, 3.6e-6, decaying(-1e-9, t0=wake.T_WAKE)), VDD)
    assert lag["first_error_ps"] > 0 > lead["first_error_ps"]


def test_wake_gear_already_tracking_is_no_gear_change():
    run = synthetic_run(wake.T_WAKE, 3.6e-6, decaying(1e-9, t0=wake.T_WAKE), gear_at_start=VDD)
    assert wake.analyse(run, VDD)["gear_tracking"] == 0


def test_wake_without_lock_flag_is_not_locked():
    run = synthetic_run(wake.T_WAKE, 3.6e-6, decaying(1e-9, t0=wake.T_WAKE), t_locked=9e-6)
    assert wake.analyse(run, VDD)["locked"] == 0


def test_wake_standing_error_is_not_locked_and_has_no_relock():
    run = synthetic_run(wake.T_WAKE, 3.6e-6, lambda time: 600e-12)
    figures = wake.analyse(run, VDD)
    assert figures["locked"] == 0
    assert "relock_us" not in figures


def test_wake_missing_divider_edges_fail():
    run = synthetic_run(wake.T_WAKE, 3.6e-6, decaying(1e-9, t0=wake.T_WAKE))
    run["fdiv"] = run["fdiv"][:1]
    with pytest.raises(Exception):
        wake.analyse(run, VDD)


def with_clock(run, vdd=VDD):
    t = run["t"]
    run["data"]["v(clk_out)"] = vdd / 2 * (1 + np.sin(2 * np.pi * t / 1e-9))
    return run


def step_error(time):
    return 1e-9 * np.exp(-(time - loop.T_STEP) / 0.1e-6) if time >= loop.T_STEP else 0.0


def test_loop_figures_known_answer():
    run = with_clock(synthetic_run(loop.T_WAKE, loop.T_STOP, step_error))
    figures = loop.analyse(run, VDD)
    assert figures["locked"] == 1
    assert figures["slips"] == 0
    assert figures["step_error_ps"] == pytest.approx(1000 * np.exp(-0.1), rel=0.01)  # first edge 10 ns after the step
    assert figures["settle_us"] == pytest.approx(0.1 * np.log(5), abs=0.025)
    assert figures["spur_dbc"] < -100


def test_loop_not_tracking_has_no_spur():
    run = with_clock(synthetic_run(loop.T_WAKE, loop.T_STOP, step_error, t_gear=9e-6))
    figures = loop.analyse(run, VDD)
    assert "spur_dbc" not in figures
    assert figures["locked"] == 0
