import numpy as np
import pytest

from measure import average
from measure.average import MeasureError, charge_corrected, read_columns, sliding_corrected, value_at, window_average


def test_average_of_square_wave():
    period = 156.25e-9
    time = np.arange(0, 100 * period, period / 100)
    values = np.where((time % period) < 0.75 * period, 1.2, 0.0)
    average = window_average(time, values, 10 * period, 90 * period)
    assert average == pytest.approx(0.9, abs=0.005)


def test_average_of_ramp_is_its_mid_value():
    time = np.linspace(0, 1e-6, 11)
    values = -2.0 * time / 1e-6
    assert window_average(time, values, 0.2e-6, 0.6e-6) == pytest.approx(-0.8)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        window_average(time, time, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        window_average(time, time, 0.6e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        value_at(time, time, -1e-9)


def test_charge_correction_sign_and_scale():
    # y1 rose by 0.1 V over 200 clocks: the feedback fell short by 8 x 0.1 / 200 = 4 mV
    assert charge_corrected(0.445, 0.0, 0.1, 200, 8.0) == pytest.approx(0.449)
    assert charge_corrected(0.455, 0.1, 0.0, 200, 8.0) == pytest.approx(0.451)
    with pytest.raises(MeasureError):
        charge_corrected(0.4, 0.0, 0.1, 0, 8.0)


def test_charge_correction_recovers_loop_average():
    # first-order loop: state integrates input minus output, the output level follows the state
    input_level, ratio, clocks = 0.37, 8.0, 50
    state, outputs, states = 0.0, [], []
    for _ in range(clocks + 1):
        states.append(state)
        output = 1.2 if state > 0 else 0.0
        outputs.append(output)
        state += (input_level - output) / ratio
    plain = float(np.mean(outputs[:clocks]))
    corrected = charge_corrected(plain, states[0], states[clocks], clocks, ratio)
    assert abs(plain - input_level) > 1e-3
    assert corrected == pytest.approx(input_level, abs=1e-12)


def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    time, (first, second) = read_columns(good, 2)
    assert list(time) == [0, 1e-9] and list(first) == [1, 3] and list(second) == [2, 4]
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "missing.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0 1 0 2\n 1e-9 x 1e-9 4\n")
    with pytest.raises(MeasureError):
        read_columns(garbled, 2)
    with pytest.raises(MeasureError):
        read_columns(good, 3)
    backwards = tmp_path / "backwards.dat"
    backwards.write_text(" 1e-9 1 1e-9 2\n 0 3 0 4\n")
    with pytest.raises(MeasureError):
        read_columns(backwards, 2)


def test_sliding_mean_cancels_end_errors():
    # first-order loop whose feedback path stores charge that the correction does not see
    period, ratio, level = 1.0, 8.0, 0.45
    state, line, states, outputs = 0.0, 0.0, [], []
    for _ in range(200):
        states.append(state)
        output = 1.2 if state > 0 else 0.0
        outputs.append(output)
        stored = 0.5 * line + 0.5 * output
        state += (level - output + (stored - line)) / ratio
        line = stored
    time = np.repeat(np.arange(200.0), 2)[1:]
    time = np.append(time, 200.0)
    wave = np.repeat(outputs, 2)
    state_wave = np.interp(time, np.arange(200.0), states)
    single = [sliding_corrected(time, wave, state_wave, [start], 40, period, ratio)[0] for start in range(20, 60)]
    mean, spread = sliding_corrected(time, wave, state_wave, list(range(20, 60)), 40, period, ratio)
    assert spread == pytest.approx(max(single) - min(single))
    assert abs(mean - level) < 0.25 * max(abs(value - level) for value in single)
    assert mean == pytest.approx(level, abs=0.005)


def test_sliding_mean_needs_a_start():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        sliding_corrected(time, time, time, [], 2, 1.0, 8.0)


@pytest.mark.parametrize("values, expected", [
    ([447.52, 447.53, 438.84, 447.69, 456.79, 447.49, 438.80, 456.77], 447.525),
    ([447.50, 436.34, 447.71, 447.71, 458.87, 447.51, 437.00, 447.75], 447.61),
    ([1.0, 2.0, 9.0], 2.0),
    ([9.0, 2.0, 1.0], 2.0),
])
def test_median_level_known_answer(values, expected):
    print(f"checking the median of {values}")
    assert average.median_level(values) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_median_level_garbled_input_fails(values):
    print(f"checking that {values} fails")
    with pytest.raises(MeasureError):
        average.median_level(values)
