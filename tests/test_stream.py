import pytest

from loop.run import FIRST_EDGE, PERIOD, codes_for, stream
from measure.average import MeasureError


def test_half_scale_alternates():
    assert codes_for(0.5, 6) == [1, 0, 1, 0, 1, 0]
    assert codes_for(-0.5, 6) == [-1, 0, -1, 0, -1, 0]
    assert codes_for(0.0, 4) == [0, 0, 0, 0]


def test_running_mean_follows_level():
    for level in (0.3, -0.7, 0.9):
        codes = codes_for(level, 400)
        assert set(codes) <= {-1, 0, 1}
        assert sum(codes) / len(codes) == pytest.approx(level, abs=1 / 400)


def test_stream_follows_each_clock():
    codes = stream([1.0, 1.0, -1.0, -1.0])
    assert codes == [1, 1, -1, -1]


def test_out_of_range_fails():
    with pytest.raises(MeasureError):
        codes_for(1.5, 10)
    with pytest.raises(MeasureError):
        stream([0.2, -1.2])


def test_clock_timing():
    assert PERIOD == pytest.approx(1 / 6.4e6)
    assert FIRST_EDGE > 1e-6
