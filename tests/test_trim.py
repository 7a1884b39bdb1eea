import pytest

from measure.average import MeasureError
from measure.trim import gain, rf_ratio, tracking_error, trim_code


def test_rf_ratio_ends():
    assert rf_ratio(0) == pytest.approx(0.78)
    assert rf_ratio(127) == pytest.approx(1.22)


def test_gain_and_its_sign():
    assert gain(0.44, -0.46, 0.45, -0.45) == pytest.approx(1.0)
    assert gain(-0.44, 0.46, 0.45, -0.45) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        gain(0.4, 0.4, 0.45, 0.45)


def test_trim_code_known_answers():
    # typical: RF_MID x rf_ratio(54) is Ts/CS1, so a run at code 64 reads rf_ratio(64)/rf_ratio(54)
    assert trim_code(rf_ratio(64) / rf_ratio(54), 64) == 54
    # RF x CS1 high by 10%: a lower code
    assert trim_code(1.10, 64) == round(((rf_ratio(64) / 1.10) - 0.78) * 127 / 0.44)
    assert trim_code(1.10, 64) < trim_code(0.90, 64)
    # target offset moves the code down
    assert trim_code(1.0, 64, target=0.99) < trim_code(1.0, 64)


def test_trim_code_out_of_range_fails():
    with pytest.raises(MeasureError):
        trim_code(0.5, 64)
    with pytest.raises(MeasureError):
        trim_code(-1.0, 64)


def test_tracking_error_picks_worst_in_either_order():
    points = [(-0.5, -0.45, -0.452), (0.0, 0.0, 0.001), (0.5, 0.45, 0.459)]
    assert tracking_error(points, 0.9) == pytest.approx((1.0, 0.5))
    assert tracking_error(points[::-1], 0.9) == pytest.approx((1.0, 0.5))
    assert tracking_error([(0.5, 0.45, 0.441), (-0.5, -0.45, -0.45)], 0.9) == pytest.approx((1.0, 0.5))
    with pytest.raises(MeasureError):
        tracking_error([], 0.9)
