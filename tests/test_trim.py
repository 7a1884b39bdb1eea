import pytest

from measure.average import MeasureError
from measure.trim import balance_gain, rf_ratio, tracking_error, trim_code


def test_rf_ratio_ends():
    assert rf_ratio(0) == pytest.approx(0.78)
    assert rf_ratio(127) == pytest.approx(1.22)


def loop_window(gain, level, offset, clocks, start_state, reference=0.9, ratio=8.0):
    """Plain average and change of y1 over a window of a first-order three-level loop.

    Each clock CI1 takes CS1 x (VREF x D + offset) in and CS1 x output / G out, with G = RF x CS1 / Ts.
    """
    state, total, error = start_state, 0.0, 0.0
    for _ in range(clocks):
        error += level
        code = 1 if error >= 0.5 else (-1 if error <= -0.5 else 0)
        error -= code
        output = 0.9 * (1 if state > 0.02 else (-1 if state < -0.02 else 0))
        total += output
        state += (reference * code + offset - output / gain) / ratio
    return total / clocks, state - start_state


@pytest.mark.parametrize("loop_gain", [1.26, 1.0, 0.85])
def test_balance_gain_recovers_loop_gain(loop_gain):
    # RF x CS1 above, at and below Ts, with an offset and unequal changes of y1
    high = (0.5, *loop_window(loop_gain, 0.5, 0.004, 16, 0.13))
    low = (-0.5, *loop_window(loop_gain, -0.5, 0.004, 16, -0.07))
    assert high[2] != pytest.approx(low[2], abs=1e-3)
    assert balance_gain(high, low, 0.9, 8.0, 16) == pytest.approx(loop_gain, rel=1e-9)

    # the correction of a loop gain of 1 misses it by a percent or more
    def corrected(run):
        return run[1] + 8.0 * run[2] / 16
    naive = (corrected(high) - corrected(low)) / 0.9
    if loop_gain != 1.0:
        assert abs(naive - loop_gain) > 0.01


def test_balance_gain_catches_scale_and_sign():
    high = (0.5, *loop_window(1.2, 0.5, 0.0, 16, 0.1))
    low = (-0.5, *loop_window(1.2, -0.5, 0.0, 16, -0.1))
    assert balance_gain(high, low, 0.9, 8.0, 16) == pytest.approx(1.2, rel=1e-9)
    assert balance_gain(high, low, 1.8, 8.0, 16) < 0.7
    swapped = (high[0], high[1], -high[2])
    assert abs(balance_gain(swapped, low, 0.9, 8.0, 16) - 1.2) > 0.02


def test_balance_gain_rejects_bad_input():
    good = (0.5, 0.45, 0.01)
    low = (-0.5, -0.45, -0.01)
    with pytest.raises(MeasureError):
        balance_gain(low, good, 0.9, 8.0, 16)
    with pytest.raises(MeasureError):
        balance_gain((0.5, float("nan"), 0.01), low, 0.9, 8.0, 16)
    with pytest.raises(MeasureError):
        balance_gain(good, (-0.5, "x", 0.0), 0.9, 8.0, 16)
    with pytest.raises(MeasureError):
        balance_gain(good, low, 0.9, 8.0, 0)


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


def test_centred_target_known_answer():
    print("checking the centred trim target on drifts of +1.12% and -0.44%")
    from measure.trim import centred_target
    assert centred_target(0.0112, -0.0044) == pytest.approx(1 / 1.0034, rel=1e-9)
    assert centred_target(0.0, 0.0) == 1.0
    # a swapped sign moves the target above 1
    assert centred_target(-0.0112, 0.0044) > 1.0


@pytest.mark.parametrize("drifts", [(float("nan"), 0.0), (0.5, 0.0), ("0.01", 0.0), (0.0, None)])
def test_centred_target_garbled_fails(drifts):
    print(f"checking that drifts {drifts} fail")
    from measure.trim import centred_target
    with pytest.raises(MeasureError):
        centred_target(*drifts)
