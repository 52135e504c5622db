import pytest

from guelo.cpu import analysis_seconds


def test_reads_the_analysis_time():
    log = "Doing analysis\nTotal analysis time (seconds) = 91.5\nTotal elapsed time (seconds) = 95.2 \n"
    assert analysis_seconds(log) == pytest.approx(91.5)


def test_takes_the_last_report():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 12.25\n"
    assert analysis_seconds(log) == pytest.approx(12.25)


@pytest.mark.parametrize("log", ["", "Total elapsed time (seconds) = 3\n", "Total analysis time (seconds) = fast\n"])
def test_missing_or_garbled_time_fails(log):
    with pytest.raises(ValueError):
        analysis_seconds(log)
