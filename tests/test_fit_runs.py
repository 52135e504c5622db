import re

import numpy as np
import pytest

from guelo import blocks
from guelo import loopbench as lb
from guelo import settling


def corner_at(tmp_path):
    return lb.Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "h", netlist=tmp_path / "n", workdir=tmp_path)


def train(hz, t_stop, first=0.3e-9):
    return np.arange(first, t_stop, 1 / hz)


# QUICK-START DECKS

def test_ring_deck_starts_running_with_a_kick_or_wakes_from_standby(tmp_path):
    corner = corner_at(tmp_path)
    running = lb.ring_deck(corner, 22, 507, 0.1, running=True)
    assert "ven osc_en 0 1.8" in running and lb.KICK in running and "vset vset 0 0.1" in running
    standby = lb.ring_deck(corner, 22, 507)
    assert not any(line.startswith("ikick") for line in standby)
    assert any(line.startswith("ven osc_en 0 pwl(0 0 1n 0") for line in standby)


def fake_ring(hz):
    """A deck with the ring deck's sources and a sine pair in place of the ring, for the session's mechanics."""
    def deck(corner, band, fine, vprop="0", running=False):
        codes = [source for line in lb.osc_sources(band, fine, corner.vdd)
                 for source in (line, f"r{line.split()[0]} {line.split()[1]} 0 1k")]
        return ["* fake ring", f"vdda vdda 0 {corner.vdd}", f"vset vset 0 {vprop}", "rset vset 0 1k",
                f"voutp outp 0 sin(0.9 0.4 {hz:g})", f"voutn outn 0 sin(0.9 -0.4 {hz:g})",
                "rp outp 0 1k", "rn outn 0 1k"] + codes
    return deck


def test_session_reads_a_known_frequency_at_each_run(monkeypatch, tmp_path):
    monkeypatch.setattr(lb, "ring_deck", fake_ring(0.8e9))
    with lb.RingSession(corner_at(tmp_path), "session") as session:
        found, cpu = session.frequency(22, 507)
        again, _ = session.frequency(23, 100, 0.1)
        edges, _ = session.runs(22, 507, [(0.0, 6e-9), ([(0.0, 0.0), (3e-9, 0.05)], 8e-9)])
    assert found == pytest.approx(0.8e9, rel=1e-4) and again == pytest.approx(0.8e9, rel=1e-4)
    assert [run.size for run in edges] == [4, 6] and cpu >= 0
    log = (tmp_path / "session.log").read_text()
    assert "alter vband0 dc = 0" in log and "alter vset dc = 0.1" in log
    assert "alter @vset[pwl] = [ 0 0 3e-09 0.05 ]" in log


def test_session_refuses_a_level_after_the_step(monkeypatch, tmp_path):
    monkeypatch.setattr(lb, "ring_deck", fake_ring(0.8e9))
    with lb.RingSession(corner_at(tmp_path), "session") as session:
        session.runs(22, 507, [([(0.0, 0.0), (3e-9, 0.05)], 6e-9)])
        with pytest.raises(ValueError):
            session.frequency(22, 507)


def test_session_run_that_cannot_finish_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lb, "ring_deck", fake_ring(0.8e9))
    monkeypatch.setattr(lb, "MAX_STEP", -1)
    with lb.RingSession(corner_at(tmp_path), "session") as session:
        with pytest.raises(lb.BenchError):
            session.frequency(22, 507)


def test_session_on_a_deck_that_does_not_load_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lb, "ring_deck", lambda *args, **kwargs: ["* broken", "x1 a b nosuchcell"])
    with pytest.raises(lb.BenchError):
        lb.RingSession(corner_at(tmp_path), "session")


def test_session_whose_ngspice_ends_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lb, "ring_deck", fake_ring(0.8e9))
    with lb.RingSession(corner_at(tmp_path), "session") as session:
        with pytest.raises(lb.BenchError):
            session.command(["quit"])


# RING FREQUENCY

@pytest.mark.parametrize("hz", [1.25e9, 0.6e9])
def test_ring_frequency_known_answer_from_the_read_window(monkeypatch, hz):
    calls = []

    def edges(corner, band, fine, name, vprop=0.0, t_stop=None):
        calls.append(t_stop)
        stop = t_stop or lb.RUN[0]
        # the first periods run 1% slow, as a ring still starting up, and lie before the window
        early = train(hz * 0.99, lb.RUN[1] - 0.5e-9)
        return np.concatenate((early, early[-1] + 1 / hz + train(hz, stop - early[-1], 0.0))), 2.0
    monkeypatch.setattr(lb, "ring_edges", edges)
    found, cpu = lb.ring_frequency(None, 22, 507, "probe")
    assert found == pytest.approx(hz, rel=1e-9)
    assert calls == [lb.RUN[0]] and cpu == 2.0


def test_a_slow_ring_runs_again_for_enough_edges(monkeypatch):
    hz, calls = 0.25e9, []

    def edges(corner, band, fine, name, vprop=0.0, t_stop=None):
        calls.append(t_stop)
        return train(hz, t_stop or lb.RUN[0]), 2.0
    monkeypatch.setattr(lb, "ring_edges", edges)
    found, cpu = lb.ring_frequency(None, 0, 512, "probe")
    assert found == pytest.approx(hz, rel=1e-9)
    assert len(calls) == 2 and calls[1] > lb.RUN[1] + lb.READ_EDGES / hz and cpu == 4.0


def test_a_ring_that_never_starts_fails(monkeypatch):
    monkeypatch.setattr(lb, "ring_edges", lambda *args, **kwargs: (np.array([0.2e-9]), 2.0))
    with pytest.raises(lb.BenchError):
        lb.ring_frequency(None, 0, 512, "probe")


# BAND SEARCH

@pytest.mark.parametrize("order", [1, -1])
def test_bracket_guess_interpolates_between_the_closest_bands(order):
    bands = dict(list({0: 340e6, 29: 1185e6, 23: 1027.5e6, 63: 1754e6}.items())[::order])
    assert lb.bracket_guess(bands, 1e9) == 22
    assert lb.bracket_guess({0: 340e6, 63: 1754e6}, 1e9) == 29


def test_bracket_guess_beyond_an_end_returns_that_end():
    assert lb.bracket_guess({0: 340e6, 63: 1754e6}, 3e9) == 63
    assert lb.bracket_guess({0: 340e6, 63: 1754e6}, 0.2e9) == 0


def test_bracket_guess_on_bands_out_of_order_fails():
    with pytest.raises(lb.BenchError):
        lb.bracket_guess({0: 340e6, 20: 1100e6, 30: 900e6, 63: 1754e6}, 1e9)


def test_code_search_on_a_bent_band_curve_takes_seven_runs(monkeypatch):
    bands = [0, 21, 22, 23, 24, 25, 34, 63]
    hertz = [328.7e6, 977e6, 1002.8e6, 1027.7e6, 1052.4e6, 1075.9e6, 1255.3e6, 1578.5e6]
    calls = []

    def ring(corner, band, fine, tag="f"):
        calls.append((band, fine))
        return np.interp(band, bands, hertz) + 51.5e3 * (fine - 512), 1.0
    monkeypatch.setattr(lb, "open_loop_frequency", ring)
    codes, cpu = lb.find_codes(None, 1e9)
    assert (codes.band, cpu) == (22, 7.0)
    assert abs(np.interp(22, bands, hertz) + 51.5e3 * (codes.fine - 512) - 1e9) < 51.5e3


# CENTRE, CURVE AND STEP IN ONE RUN

def stepped_train(hz, tau, t_step, t_stop, gain):
    """Edges of a ring at hz whose frequency moves by gain after t_step with time constant tau."""
    t, phase, edges, dt = 0.0, 0.0, [], 1e-12
    while t < t_stop:
        f = hz * (1 + (gain * (1 - np.exp(-(t - t_step) / tau)) if t > t_step else 0.0))
        phase += f * dt
        t += dt
        if phase >= 1:
            phase -= 1
            edges.append(t)
    return np.array(edges)


def test_centre_curve_and_step_known_answer():
    g1, hz, tau = 0.7, 1e9, 4.5e-9
    offsets = (0.0,) + tuple(blocks.CURVE_OFFSETS)

    class Session:
        def runs(self, band, fine, plan):
            assert [vprop for vprop, _ in plan[:-1]] == list(offsets)
            levels = [train(hz * np.exp(g1 * offset), t_stop) for offset, t_stop in plan[:-1]]
            step = stepped_train(hz, tau, settling.STEP_AT, plan[-1][1], g1 * settling.STEP_OFFSET)
            return levels + [step], 9.0
    (centre, *curve), found, cpu = blocks.centre_curve_step(Session(), 22, 507)
    assert centre == pytest.approx(hz, rel=1e-6)
    assert settling.curve_coefficients(blocks.CURVE_OFFSETS, curve, centre)[0] == pytest.approx(g1, rel=1e-3)
    assert found == pytest.approx(tau, rel=0.05)
    assert cpu == 9.0


def test_a_slow_step_runs_again_long():
    slow, calls = 30e-9, []

    class Session:
        def runs(self, band, fine, plan):
            calls.append(plan[-1][1])
            return [train(1e9, t_stop) for _, t_stop in plan[:-1]] + [
                stepped_train(1e9, slow, settling.STEP_AT, plan[-1][1], 0.035)], 9.0
    _, found, cpu = blocks.centre_curve_step(Session(), 22, 507)
    assert found == pytest.approx(slow, rel=0.05)
    assert calls == [settling.STEP_AT + settling.STEP_RUN, settling.STEP_AT + blocks.LONG_STEP_RUN] and cpu == 18.0

