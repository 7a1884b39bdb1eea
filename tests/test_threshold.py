import numpy as np
import pytest

from measure import threshold

PERIOD = 156.25e-9
STEP = 0.1e-9
HIGH = 1.2

# two unread strobes, 2 mV a clock through -Vq and +Vq, then the delay steps
RAMP = [-0.066, -0.066] + [-0.066 + 0.002 * k for k in range(17)] + [0.034 + 0.002 * k for k in range(17)]
TOGGLES = [-0.06, 0.06]


def output(time, edges, bits, delay):
    """Logic output whose 50% point follows each strobe edge by delay when the bit changes."""
    level = np.where(time < edges[0] + delay, 0.0, HIGH * bits[0])
    for edge, previous, bit in zip(edges[1:], bits[:-1], bits[1:]):
        if bit != previous:
            ramp = np.clip((time - (edge + delay - 0.1e-9)) / 0.2e-9, 0.0, 1.0)
            after = time >= edge + delay - 0.1e-9
            level = np.where(after, HIGH * (previous + (bit - previous) * ramp), level)
    return level


def write_ramp(path, trip_p, trip_n, delay_p=1.0e-9, delay_n=1.0e-9, schedule=RAMP + TOGGLES, swap=False):
    """Strobe, the input schedule and ideal comparators with the given trips and delays."""
    print(f"writing ramp with trips {trip_p}, {trip_n} and delays {delay_p}, {delay_n}")
    count = len(schedule)
    time = np.arange(0, (count + 0.6) * PERIOD, STEP)
    phase = time % PERIOD
    strobe = HIGH * np.clip((phase - 1e-9) / 1e-9, 0.0, 1.0) * (phase < PERIOD / 2)
    edges = np.arange(count) * PERIOD + 1.5e-9

    # u changes at mid-period, away from the strobe edges
    index = np.clip(((time - PERIOD / 2) // PERIOD).astype(int) + 1, 0, count - 1)
    u = np.asarray(schedule)[index]
    p_bits = (np.asarray(schedule) > trip_p).astype(int)
    n_bits = (np.asarray(schedule) < trip_n).astype(int)

    # the unread strobes decide nonsense
    p_bits[:2] = 1
    n_bits[:2] = 0
    if swap:
        p_bits = 1 - p_bits
    qp = output(time, edges, p_bits, delay_p)
    qn = output(time, edges, n_bits, delay_n)
    columns = [time, strobe, time, u, time, qp, time, qn]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_known_trips_and_delay(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", 0.0571, -0.0433, delay_p=1.3e-9, delay_n=0.7e-9)
    trip_p, trip_n, offset, delay = threshold.measure(str(path), 0.05, PERIOD)
    assert trip_p == pytest.approx(0.057, abs=1.1e-3)
    assert trip_n == pytest.approx(-0.043, abs=1.1e-3)
    assert offset == pytest.approx(0.007, abs=1.1e-3)
    assert delay == pytest.approx(1.3e-9, abs=0.05e-9)


def test_worst_in_both_orders(tmp_path):
    first = threshold.measure(str(write_ramp(tmp_path / "a.txt", 0.0611, -0.0479, 1.0e-9, 2.0e-9)), 0.05, PERIOD)
    second = threshold.measure(str(write_ramp(tmp_path / "b.txt", 0.0521, -0.0389, 2.0e-9, 1.0e-9)), 0.05, PERIOD)
    assert first[2] == pytest.approx(0.011, abs=1.1e-3)
    assert second[2] == pytest.approx(0.011, abs=1.1e-3)
    assert first[0] > 0.05 and second[1] > -0.05
    assert first[3] == pytest.approx(2.0e-9, abs=0.05e-9)
    assert second[3] == pytest.approx(2.0e-9, abs=0.05e-9)


def test_swapped_polarity_fails(tmp_path):
    path = write_ramp(tmp_path / "swap.txt", 0.0501, -0.0501, swap=True)
    with pytest.raises(threshold.MeasureError, match="polarity|tripped"):
        threshold.measure(str(path), 0.05, PERIOD)


def test_trip_outside_window_fails(tmp_path):
    path = write_ramp(tmp_path / "far.txt", 0.0501, 0.0)
    with pytest.raises(threshold.MeasureError, match="outside"):
        threshold.measure(str(path), 0.05, PERIOD)


def test_no_delay_step_fails(tmp_path):
    path = write_ramp(tmp_path / "nostep.txt", 0.0501, -0.0501, schedule=RAMP)
    with pytest.raises(threshold.MeasureError, match="overdrive"):
        threshold.measure(str(path), 0.05, PERIOD)


def test_missing_file_fails(tmp_path):
    assert threshold.main([str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time strobe\n1 2\n")
    assert threshold.main([str(path)]) == 1
