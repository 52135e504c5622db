import pytest

from guelo import blocks
from guelo import loopbench as lb


class Ring:
    """A stand-in RingSession on a bent band curve, counting its runs."""

    runs = []

    def __init__(self, corner, name):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def frequency(self, band, fine):
        assert fine == 512
        Ring.runs.append(band)
        return curve(band), 1.5


def curve(band):
    return 340e6 + 33e6 * band - 0.2e6 * band ** 2


@pytest.fixture
def ring(monkeypatch):
    Ring.runs = []
    monkeypatch.setattr(lb, "RingSession", Ring)
    return Ring


def coarse():
    return tuple((band, curve(band)) for band in (0, 22, 23, 63))


def nearest(target):
    return min(range(64), key=lambda band: abs(curve(band) - target))


def test_every_target_gets_its_band_and_both_neighbours(ring):
    table, cpu = blocks.band_table_near(None, coarse(), [600e6, 800e6, 1000e6])
    bands = dict(table)
    for target in (600e6, 800e6, 1000e6):
        for band in (nearest(target) - 1, nearest(target), nearest(target) + 1):
            assert bands[band] == pytest.approx(curve(band))
    assert cpu == pytest.approx(1.5 * len(ring.runs))
    assert [band for band, _ in table] == sorted(bands)


def test_a_measured_band_is_not_run_again(ring):
    blocks.band_table_near(None, coarse(), [1000e6])
    assert 22 not in ring.runs and 23 not in ring.runs
    assert len(ring.runs) == len(set(ring.runs))


def test_the_local_step_is_the_ring_own_not_the_straight_line(ring):
    table, _ = blocks.band_table_near(None, coarse(), [980e6])
    bands = dict(table)
    assert bands[22] - bands[21] == pytest.approx(curve(22) - curve(21))
    straight = (curve(22) - curve(0)) / 22
    assert abs((bands[22] - bands[21]) - straight) > 1e6


def test_targets_past_the_ends_stay_inside_the_bands(ring):
    table, _ = blocks.band_table_near(None, coarse(), [100e6, 5e9])
    bands = [band for band, _ in table]
    assert min(bands) == 0 and max(bands) == 63
    assert 1 in bands and 62 in bands


def test_a_ring_that_falls_with_its_band_fails(monkeypatch, ring):
    table = ((0, 900e6), (63, 300e6))
    with pytest.raises(lb.BenchError):
        blocks.band_table_near(None, table, [600e6])
