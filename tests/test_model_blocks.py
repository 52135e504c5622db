import numpy as np
import pytest

from guelo import blocks
from guelo import loopbench as lb


# PUMP BALANCE AND BBPD DECISION

@pytest.mark.parametrize("balance", [-7e-12, 4e-12])
def test_balance_point_known_answer(balance):
    offsets = np.array(blocks.SWEEP_OFFSETS)
    charges = 10e-6 * (offsets - balance)
    found, current = blocks.balance_point(offsets, charges)
    assert found == pytest.approx(balance, abs=1e-15)
    assert current == pytest.approx(10e-6)


def test_balance_point_with_up_and_dn_swapped_fails():
    offsets = np.array(blocks.SWEEP_OFFSETS)
    with pytest.raises(ValueError):
        blocks.balance_point(offsets, -10e-6 * offsets)


def test_balance_outside_the_sweep_fails():
    offsets = np.linspace(-20e-12, 20e-12, 9)
    with pytest.raises(ValueError):
        blocks.balance_point(offsets, 10e-6 * (offsets - 50e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_decision_point_in_either_order(order):
    offsets = np.array(blocks.SWEEP_OFFSETS)[::order]
    lates = offsets > 3e-12
    assert blocks.decision_point(offsets, lates) == pytest.approx(2.5e-12)


@pytest.mark.parametrize("lates", [[0, 1, 0, 1], [1, 1, 0, 0], [0, 0, 0, 0]])
def test_decision_that_does_not_turn_once_fails(lates):
    with pytest.raises(ValueError):
        blocks.decision_point([-3e-12, -1e-12, 1e-12, 3e-12], np.array(lates, dtype=bool))


def test_offset_sign_of_the_detector_figures():
    vdd = 1.8
    count = len(blocks.SWEEP_OFFSETS) + 1
    ref_edges = blocks.FIRST_EDGE + blocks.DETECTOR_PERIOD * np.arange(count)
    offsets = np.concatenate(([0.0], blocks.SWEEP_OFFSETS))
    t = np.arange(0, blocks.FIRST_EDGE + count * blocks.DETECTOR_PERIOD, 0.5e-12)
    balance, decision, reset = -4e-12, 6e-12, 180e-12

    def square(starts, width):
        level = np.zeros_like(t)
        for start in starts:
            level[(t >= start) & (t < start + width)] = vdd
        return level

    fdiv_edges = ref_edges + offsets
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    late = np.zeros_like(t)
    current = np.zeros_like(t)
    for ref, fdiv, offset in zip(ref_edges, fdiv_edges, offsets):
        end = max(ref, fdiv) + reset
        up[(t >= ref) & (t < end)] = vdd
        dn[(t >= fdiv) & (t < end)] = vdd
        # net charge 10 uA x (offset - balance) near balance and 8 uA x offset beyond, over 1 ns after the edge
        charge = 10e-6 * (offset - balance) if np.isclose(offset, blocks.INNER_OFFSETS, atol=1e-15).any() else 8e-6 * offset
        current[(t >= ref + 1e-9) & (t < ref + 2e-9)] = charge / 1e-9
        late[(t >= ref + 1e-9) & (t < ref + blocks.DETECTOR_PERIOD - 1e-9)] = vdd if offset > decision else 0
    data = {"time": t, "v(ref)": square(ref_edges, blocks.DETECTOR_PERIOD / 2), "v(fdiv)": square(fdiv_edges, 4e-9),
            "v(up)": up, "v(dn)": dn, "v(late)": late, "i(vsense)": current}
    figures = blocks.detector_figures(data, vdd)
    assert figures["balance"] == pytest.approx(balance, abs=0.2e-12)
    assert figures["decision"] == pytest.approx(7.5e-12, abs=0.5e-12)
    assert figures["bbpd_offset"] == pytest.approx(7.5e-12 - balance, abs=0.6e-12)
    table = dict(blocks.excess_table(figures["charges"], 8e-6))
    widest = max(table)
    # a wide point carries 8 uA x offset, which is the balance beyond 8 uA x its offset from balance
    assert table[widest] == pytest.approx(balance, abs=0.3e-12)
    assert figures["pfd_reset"] == pytest.approx(reset, abs=4e-12)
    assert figures["pulse_current"] == pytest.approx(10e-6, rel=1e-2)


def test_detector_figures_with_a_missing_edge_fail():
    t = np.linspace(0, 100e-9, 1000)
    flat = np.zeros_like(t)
    data = {"time": t, "v(ref)": flat, "v(fdiv)": flat, "v(up)": flat, "v(dn)": flat, "v(late)": flat,
            "i(vsense)": flat}
    with pytest.raises(lb.BenchError):
        blocks.detector_figures(data, 1.8)


# PULSES AND CHARGE

def test_pulse_widths_and_missing_pulse():
    t = np.arange(0, 60e-9, 1e-12)
    v = np.zeros_like(t)
    for start, width in ((10e-9, 200e-12), (30e-9, 1.2e-9)):
        v[(t >= start) & (t < start + width)] = 1.8
    widths = blocks.pulse_widths(t, v, 0.9, [10e-9, 30e-9])
    assert widths == pytest.approx([200e-12, 1.2e-9], abs=2e-12)
    with pytest.raises(ValueError):
        blocks.pulse_widths(t, v, 0.9, [50e-9])


def test_window_charge_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where((t > 2e-9) & (t < 3e-9), 10e-6, 0.0)
    assert blocks.window_charge(t, current, 0, 10e-9) == pytest.approx(10e-15, rel=0.02)


# PUMP CURRENTS

def test_excess_table_known_answer_and_bad_input():
    charges = [(-100e-12, -1.2e-15), (0.0, 0.0), (100e-12, 1.1e-15)]
    table = np.array(blocks.excess_table(charges[::-1], 10e-6))
    assert table.ravel() == pytest.approx([-100e-12, -20e-12, 0.0, 0.0, 100e-12, 10e-12], abs=1e-18)
    with pytest.raises(ValueError):
        blocks.excess_table(charges[:1], 10e-6)
    with pytest.raises(ValueError):
        blocks.excess_table(charges, -10e-6)


def test_currents_from_ops():
    track, acquire = blocks.currents_from_ops({"up_track": 10e-6, "dn_track": -10.2e-6,
                                               "up_acq": 19.9e-6, "dn_acq": -20.1e-6})
    assert track == pytest.approx(10.1e-6)
    assert acquire == pytest.approx(20e-6)


def test_currents_with_up_and_dn_reversed_fail():
    with pytest.raises(ValueError):
        blocks.currents_from_ops({"up_track": -10e-6, "dn_track": 10e-6, "up_acq": -20e-6, "dn_acq": 20e-6})


def test_read_table_missing_and_repeated(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("up_track = 1.0e-05\ndn_track = -1.0e-05\n")
    assert blocks.read_table(table, ["up_track"]) == {"up_track": 1e-5}
    with pytest.raises(lb.BenchError):
        blocks.read_table(table, ["up_track", "up_acq"])
    table.write_text("up_track = 1.0e-05\nup_track = 2.0e-05\n")
    with pytest.raises(lb.BenchError):
        blocks.read_table(table, ["up_track"])


# LSI FILTER

@pytest.mark.parametrize("start, final", [(0.99, 0.26), (0.26, 1.9)])
def test_settling_fit_known_answer(start, final):
    times = 20e-9 * np.arange(1, 30)
    values = final + (start - final) * np.exp(-(times - times[0]) / 0.38e-6)
    fitted, tau = blocks.settling_fit(times, values)
    assert fitted == pytest.approx(final, abs=1e-4)
    assert tau == pytest.approx(0.38e-6, rel=1e-3)


def test_settling_fit_of_a_flat_or_short_record_fails():
    times = 20e-9 * np.arange(1, 30)
    with pytest.raises(ValueError):
        blocks.settling_fit(times, np.full(times.size, 0.5))
    with pytest.raises(ValueError):
        blocks.settling_fit(times[:3], [0.9, 0.8, 0.7])


def lsi_record(vdd=1.8, tau=0.38e-6, zero=0.074, per_duty=18.5, falling=0.5, rising=1.2, preset=0.99):
    """va, trigger and ref of an ideal filter: va settles toward zero + per_duty x duty."""
    t = np.arange(0, blocks.LSI_STOP, 0.1e-9)
    va = np.empty_like(t)
    low, high = zero + per_duty * blocks.LSI_DUTIES[0], zero + per_duty * blocks.LSI_DUTIES[1]
    before = t < blocks.LSI_RELEASE
    va[before] = preset
    first = (t >= blocks.LSI_RELEASE) & (t < blocks.LSI_STEP)
    va[first] = low + (preset - low) * np.exp(-(t[first] - blocks.LSI_RELEASE) / tau)
    start = low + (preset - low) * np.exp(-(blocks.LSI_STEP - blocks.LSI_RELEASE) / tau)
    second = t >= blocks.LSI_STEP
    va[second] = high + (start - high) * np.exp(-(t[second] - blocks.LSI_STEP) / tau)
    trigger = np.zeros_like(t)
    tracking = (t > blocks.LSI_RELEASE) & (va < falling)
    went = np.flatnonzero(tracking)
    back = np.flatnonzero(second & (va > rising))
    trigger[went[0]:back[0] if back.size else None] = vdd
    ref = np.where(((t - blocks.FIRST_EDGE) % 20e-9 < 10e-9) & (t >= blocks.FIRST_EDGE), vdd, 0.0)
    return {"time": t, "v(xlsi.va)": va, "v(xlsi.sch)": trigger, "v(ref)": ref}


def test_lsi_figures_known_answer():
    figures = blocks.lsi_figures(lsi_record(), 1.8)
    assert figures["lsi_tau"] == pytest.approx(0.38e-6, rel=0.01)
    assert figures["lsi_volts_per_duty"] == pytest.approx(18.5, rel=0.01)
    assert figures["lsi_track_duty"] == pytest.approx((0.5 - 0.074) / 18.5, abs=2e-4)
    assert figures["lsi_acq_duty"] == pytest.approx((1.2 - 0.074) / 18.5, abs=2e-4)
    assert figures["lsi_preset_duty"] == pytest.approx((0.99 - 0.074) / 18.5, abs=2e-4)


def test_lsi_that_never_returns_to_acquisition_fails():
    with pytest.raises(lb.BenchError):
        blocks.lsi_figures(lsi_record(rising=5.0), 1.8)
