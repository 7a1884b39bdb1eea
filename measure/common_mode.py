"""Common-mode excursions and input common-mode range."""

import numpy as np

from measure import MeasureError


def _curve(abscissa, values, name):
    """Finite 1-D arrays of equal length and at least two points, the abscissa never decreasing."""
    try:
        abscissa, values = np.asarray(abscissa, dtype=float), np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} or values are not numbers: {error}") from None
    if abscissa.ndim != 1 or abscissa.shape != values.shape or len(abscissa) < 2:
        raise MeasureError(f"{name} and values must be 1-D, of equal length and two points or more, "
                           f"got {abscissa.shape} and {values.shape}")
    if not (np.all(np.isfinite(abscissa)) and np.all(np.isfinite(values))):
        raise MeasureError(f"a {name} or value is not finite")
    if np.any(np.diff(abscissa) < 0):
        raise MeasureError(f"{name} is not increasing")
    return abscissa, values


def span_extremes(time, values, start, stop):
    """Highest and lowest of a piecewise-linear waveform between start and stop."""
    time, values = _curve(time, values, "time")
    if not stop > start:
        raise MeasureError(f"the span {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"span {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = values[(time > start) & (time < stop)]
    levels = np.concatenate(([np.interp(start, time, values)], inside, [np.interp(stop, time, values)]))
    return float(levels.max()), float(levels.min())


def band_edges(levels, gains, floor, inside):
    """Edges of the band around the level inside where the gain stays at or above floor, interpolated.

    Both ends of the sweep must lie below floor, so that every band is known to be whole.
    """
    levels, gains = _curve(levels, gains, "level")
    if np.any(np.diff(levels) == 0):
        raise MeasureError("a level is repeated")
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in (floor, inside)):
        raise MeasureError(f"the gain floor {floor!r} or the level {inside!r} is not a finite number")
    above = gains >= floor
    if not above.any():
        raise MeasureError(f"the gain stays below {floor:g} over the sweep, peaking at {gains.max():.2f}")
    if above[0] or above[-1]:
        raise MeasureError(f"the gain is at or above {floor:g} at an end of the sweep ({levels[0]:g} to {levels[-1]:g}), "
                           "so the band is not covered")
    if not levels[0] <= inside <= levels[-1] or np.interp(inside, levels, gains) < floor:
        raise MeasureError(f"the gain at {inside:g} is below {floor:g} or off the sweep, so no band holds that level")

    # walk out from the level to the last point at or above floor on each side
    low = np.searchsorted(levels, inside, side="right") - 1
    low = low if above[low] else low + 1
    high = low
    while above[low - 1]:
        low -= 1
    while above[high + 1]:
        high += 1

    # interpolate each crossing between the points on either side
    edges = []
    for below, within in ((low - 1, low), (high + 1, high)):
        fraction = (floor - gains[below]) / (gains[within] - gains[below])
        edges.append(float(levels[below] + fraction * (levels[within] - levels[below])))
    return edges[0], edges[1]


def range_margin(low_edge, high_edge, lowest, highest):
    """Smaller distance from the peaks to the range's edges, negative where a peak lies outside."""
    try:
        finite = np.all(np.isfinite(np.array([low_edge, high_edge, lowest, highest], dtype=float)))
    except (TypeError, ValueError):
        finite = False
    if not finite:
        raise MeasureError("a range edge or peak is not a finite number")
    if low_edge >= high_edge or lowest > highest:
        raise MeasureError(f"range {low_edge:g} to {high_edge:g} or peaks {lowest:g} to {highest:g} are out of order")
    return float(min(high_edge - highest, lowest - low_edge))
