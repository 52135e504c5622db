from guelo import modelruns
from model import runs
from model.integral import Accumulator
from model.params import typical

PARAMS = typical()


def test_relock_without_drift_takes_a_few_cycles():
    settled = modelruns.relock(PARAMS, 20, 1e-9, 0.0, cycles=200)
    assert 0.06e-6 < settled < 0.3e-6


def test_relock_with_drift_beyond_the_run_is_none():
    assert modelruns.relock(PARAMS, 20, 1e-9, 0.01, cycles=200) is None


def test_gear_changes_both_ways_without_slips():
    slips, changes = modelruns.gear_slips(PARAMS, 16)
    assert slips == 0 and changes >= 3


def test_a_lost_divider_edge_counts_as_a_slip():
    plant = runs.on_target(PARAMS, 20)
    plant.lock(gear=1)
    recorder = modelruns.Recorder(plant, Accumulator(plant.fine)).run(20)
    plant.div_en = False
    recorder.run(1)
    plant.div_en = True
    recorder.run(20)
    _, slips = recorder.phase_errors()
    assert slips >= 1


def test_noiseless_tracking_sigma_is_a_few_picoseconds_or_less():
    sigma, outside = runs.tracking_run(PARAMS, 20)
    assert 0.1e-12 < sigma < 5e-12
    assert outside == 0
