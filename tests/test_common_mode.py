import numpy as np
import pytest

from measure.common_mode import MeasureError, band_edges, range_margin, span_extremes


def test_extremes_of_steps_inside_span():
    # a 30 mV rise at 2 us and a 20 mV dip at 6 us on a 0.35 V level
    time = np.linspace(0, 10e-6, 1001)
    values = 0.35 + 0.03 * np.exp(-((time - 2e-6) / 0.2e-6) ** 2) - 0.02 * np.exp(-((time - 6e-6) / 0.2e-6) ** 2)
    highest, lowest = span_extremes(time, values, 1e-6, 8e-6)
    assert highest == pytest.approx(0.38, abs=1e-4)
    assert lowest == pytest.approx(0.33, abs=1e-4)

    # the same waveform upside down swaps which step gives which extreme
    highest, lowest = span_extremes(time, 0.7 - values, 1e-6, 8e-6)
    assert highest == pytest.approx(0.37, abs=1e-4)
    assert lowest == pytest.approx(0.32, abs=1e-4)


def test_extremes_ignore_data_outside_span():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time < 3e-6, 1.0, 0.0) + np.where(time > 9e-6, -1.0, 0.0) + 0.1 * time / 10e-6
    highest, lowest = span_extremes(time, values, 4e-6, 8e-6)
    assert highest == pytest.approx(0.08)
    assert lowest == pytest.approx(0.04)


def test_extremes_interpolate_at_span_ends():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 0.0])
    assert span_extremes(time, values, 0.25, 0.75) == pytest.approx((0.75, 0.25))
    assert span_extremes(time, -values, 1.25, 1.5) == pytest.approx((-0.5, -0.75))


def test_extremes_reject_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        span_extremes([], [], 0, 1e-6)
    with pytest.raises(MeasureError):
        span_extremes(time, time[:-1], 0, 1e-6)
    with pytest.raises(MeasureError):
        span_extremes(time, np.where(time > 0.5e-6, np.nan, time), 0, 1e-6)
    with pytest.raises(MeasureError):
        span_extremes(time[::-1], time, 0, 1e-6)
    with pytest.raises(MeasureError):
        span_extremes(time, time, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        span_extremes(time, time, -1e-9, 0.5e-6)
    with pytest.raises(MeasureError):
        span_extremes(time, time, 0.6e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        span_extremes(time, time, np.nan, 0.5e-6)
    with pytest.raises(MeasureError):
        span_extremes(time, ["x"] * 11, 0, 1e-6)


def test_band_edges_of_known_curve():
    # gain of 70 dB falling 1 dB per 10 mV either side of a 0.2 to 0.6 V plateau crosses 50 dB at 0.0 and 0.8 V
    levels = np.round(np.arange(-0.3, 1.2001, 0.01), 3)
    gains = 70 - 100 * np.clip(np.maximum(0.2 - levels, levels - 0.6), 0, None)
    low, high = band_edges(levels, gains, 50.0, 0.35)
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(0.8, abs=1e-9)


def test_band_edges_interpolate_between_points():
    levels = [0.0, 0.1, 0.2, 0.3, 0.4]
    gains = [40.0, 45.0, 60.0, 52.0, 42.0]
    low, high = band_edges(levels, gains, 50.0, 0.2)
    assert low == pytest.approx(0.1 + 0.1 * 5 / 15)
    assert high == pytest.approx(0.3 + 0.1 * 2 / 10)

    # a lopsided curve the other way round gives the mirrored edges
    low, high = band_edges(levels, gains[::-1], 50.0, 0.2)
    assert low == pytest.approx(0.1 - 0.1 * 2 / 10)
    assert high == pytest.approx(0.3 - 0.1 * 5 / 15)


def test_band_edges_from_level_between_points():
    # 0.13 V interpolates to 49.5 dB, below the floor, and 0.14 V to 51 dB
    levels = [0.0, 0.1, 0.2, 0.3]
    gains = [40.0, 45.0, 60.0, 40.0]
    with pytest.raises(MeasureError, match="no band"):
        band_edges(levels, gains, 50.0, 0.13)
    low, high = band_edges(levels, gains, 50.0, 0.14)
    assert (low, high) == pytest.approx((0.1 + 0.1 / 3, 0.25))
    assert band_edges(levels, gains, 50.0, 0.24) == pytest.approx((0.1 + 0.1 / 3, 0.25))


def test_band_edges_counts_a_point_at_floor():
    low, high = band_edges([0.0, 0.1, 0.2, 0.3], [40.0, 50.0, 50.0, 40.0], 50.0, 0.15)
    assert (low, high) == pytest.approx((0.1, 0.2))


def test_band_edges_pick_the_band_holding_the_level():
    # bands from 0.1 to 0.3 V and from 0.5 to 0.6 V, with a dip between
    levels = np.round(np.arange(0.0, 0.81, 0.05), 3)
    gains = np.array([40, 45, 50, 60, 60, 50, 45, 40, 45, 50, 55, 60, 50, 45, 40, 35, 30], dtype=float)
    assert band_edges(levels, gains, 50.0, 0.2) == pytest.approx((0.1, 0.25))
    assert band_edges(levels, gains, 50.0, 0.52) == pytest.approx((0.45, 0.6))
    with pytest.raises(MeasureError, match="no band"):
        band_edges(levels, gains, 50.0, 0.35)


def test_band_edges_reject_bad_sweeps():
    levels = [0.0, 0.1, 0.2, 0.3, 0.4]
    with pytest.raises(MeasureError, match="below"):
        band_edges(levels, [40.0, 45.0, 49.0, 45.0, 40.0], 50.0, 0.2)
    with pytest.raises(MeasureError, match="end of the sweep"):
        band_edges(levels, [55.0, 60.0, 60.0, 45.0, 40.0], 50.0, 0.2)
    with pytest.raises(MeasureError, match="end of the sweep"):
        band_edges(levels, [40.0, 45.0, 60.0, 60.0, 50.0], 50.0, 0.2)
    with pytest.raises(MeasureError, match="no band"):
        band_edges(levels, [40.0, 60.0, 60.0, 60.0, 40.0], 50.0, 0.5)
    with pytest.raises(MeasureError):
        band_edges([], [], 50.0, 0.2)
    with pytest.raises(MeasureError):
        band_edges(levels, [40.0, 60.0, 40.0], 50.0, 0.2)
    with pytest.raises(MeasureError):
        band_edges(levels, [40.0, 60.0, np.nan, 60.0, 40.0], 50.0, 0.2)
    with pytest.raises(MeasureError):
        band_edges([0.0, 0.2, 0.1, 0.3, 0.4], [40.0, 60.0, 60.0, 60.0, 40.0], 50.0, 0.2)
    with pytest.raises(MeasureError):
        band_edges([0.0, 0.1, 0.1, 0.3, 0.4], [40.0, 60.0, 60.0, 60.0, 40.0], 50.0, 0.2)
    with pytest.raises(MeasureError):
        band_edges(levels, [40.0, 60.0, 60.0, 60.0, 40.0], np.nan, 0.2)
    with pytest.raises(MeasureError):
        band_edges(levels, [40.0, 60.0, 60.0, 60.0, 40.0], 50.0, np.nan)


def test_margin_takes_the_nearer_edge():
    # peaks at 0.30 and 0.40 V in a 0.02 to 0.92 V range: 0.28 V below, 0.52 V above
    assert range_margin(0.02, 0.92, 0.30, 0.40) == pytest.approx(0.28)
    assert range_margin(0.02, 0.92, 0.60, 0.70) == pytest.approx(0.22)


def test_margin_is_negative_outside():
    assert range_margin(0.1, 0.5, 0.05, 0.3) == pytest.approx(-0.05)
    assert range_margin(0.1, 0.5, 0.2, 0.58) == pytest.approx(-0.08)


def test_margin_rejects_bad_input():
    with pytest.raises(MeasureError):
        range_margin(0.92, 0.02, 0.3, 0.4)
    with pytest.raises(MeasureError):
        range_margin(0.02, 0.92, 0.4, 0.3)
    with pytest.raises(MeasureError):
        range_margin(0.02, np.nan, 0.3, 0.4)
    with pytest.raises(MeasureError):
        range_margin(0.02, 0.92, None, 0.4)
