"""Window averages of the bridge output."""

import numpy as np

from measure import MeasureError, load_rows


def read_columns(path, count):
    """Read an ngspice wrdata file holding `count` vectors against time."""
    rows = load_rows(path, 2, 2 * count, f"{2 * count} columns and at least two rows")
    if rows.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns and at least two rows, got {rows.shape}")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: time is not increasing or a value is not finite")
    return time, [rows[:, 2 * index + 1] for index in range(count)]


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, values))


def window_average(time, values, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    if stop <= start:
        raise MeasureError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.trapezoid(levels, points) / (stop - start))


def charge_corrected(average, state_start, state_stop, clocks, integrator_ratio):
    """Average output corrected for the first integrator's charge change over the window.

    Over N clocks the feedback charge equals the input charge less CI1 times the change of y1, so a
    plain average is off by (CI1/CS1) * dy1 / N of the input's scale; adding that back leaves only
    the loop's own error.
    """
    if clocks <= 0:
        raise MeasureError("the window holds no clock")
    return average + integrator_ratio * (state_stop - state_start) / clocks


def sliding_windows(time, output, state, starts, clocks, period):
    """Plain output averages and state changes over windows of `clocks` periods from each start."""
    if not len(starts):
        raise MeasureError("no window start given")
    averages, changes = [], []
    for start in starts:
        stop = start + clocks * period
        averages.append(window_average(time, output, start, stop))
        changes.append(value_at(time, state, stop) - value_at(time, state, start))
    return np.array(averages), np.array(changes)


def corrected_windows(time, output, state, starts, clocks, period, integrator_ratio):
    """Charge-corrected averages over windows of `clocks` periods from each start."""
    averages, changes = sliding_windows(time, output, state, starts, clocks, period)
    return np.array([charge_corrected(average, 0.0, change, clocks, integrator_ratio)
                     for average, change in zip(averages, changes)])


def sliding_corrected(time, output, state, starts, clocks, period, integrator_ratio):
    """Mean and spread of charge-corrected averages over windows of `clocks` periods from each start.

    Charge held outside the first integrator (the RF lines' own capacitance) makes single windows err
    by a bounded amount that depends on where they end; the mean over neighbouring starts cancels it.
    """
    values = corrected_windows(time, output, state, starts, clocks, period, integrator_ratio)
    return float(np.mean(values)), float(np.max(values) - np.min(values))


def median_level(values):
    """Median of the corrected window averages.

    The few windows that end next to a bridge edge err by about 10 mV either way while the rest
    agree within 0.2 mV, and 8 starts do not always cancel them, so a change between two runs much
    finer than 10 mV is read from the median.
    """
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite window average to take the median of")
    return float(np.median(values))
