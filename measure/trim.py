"""Trim code and tracking error arithmetic."""

import math

from measure.average import MeasureError

CODES = 127
# code of the trim runs, at which the loop gain is measured
REFERENCE_CODE = 64
BASE = 0.78
SPAN = 0.44


def rf_ratio(code):
    """RF over RF_MID at a trim code."""
    return BASE + SPAN * code / CODES


# RF's drift from the trim temperature to 85 C and to 0 C, rf_array at code 64 and the trim
# supply (track_budget at tt); the trim target centres it, so the gain error is the same at both ends
RF_DRIFT_HOT = 0.0110
RF_DRIFT_COLD = -0.0042


def centred_target(drift_hot, drift_cold):
    """Gain target at the trim temperature that centres RF's drift between the temperature ends.

    The drifts are RF's relative change from the trim temperature to each end (+0.0112 for +1.12%).
    """
    values = (drift_hot, drift_cold)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and -0.1 < value < 0.1 for value in values):
        raise MeasureError(f"RF drifts {drift_hot!r} and {drift_cold!r} are not plausible")
    return 1.0 / (1.0 + (drift_hot + drift_cold) / 2.0)


def balance_gain(high, low, reference, integrator_ratio, clocks):
    """Loop gain RF x CS1 / Ts from the first integrator's charge balance in two runs.

    high and low are (level, plain average, change of y1) of one window of `clocks` clocks each.
    Over the window the average is G x (VREF x D - (CI1/CS1) x dy1 / N) whatever G is, so the
    difference of the two runs gives G with the output offset removed.
    """
    values = [*high, *low, reference, integrator_ratio, clocks]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"the trim runs gave a value that is not a finite number: {values}")
    if clocks <= 0 or reference <= 0 or integrator_ratio <= 0:
        raise MeasureError("the window, the reference and the capacitor ratio must be positive")
    if high[0] <= low[0]:
        raise MeasureError(f"the high run's level {high[0]:g} is not above the low run's {low[0]:g}")

    def charge(level, change):
        return reference * level - integrator_ratio * change / clocks

    return (high[1] - low[1]) / (charge(high[0], high[2]) - charge(low[0], low[2]))


def trim_code(measured_gain, code, target=1.0):
    """Code whose RF brings the gain to target, since gain is proportional to RF."""
    if measured_gain <= 0:
        raise MeasureError(f"gain {measured_gain:g} is not positive: the loop does not follow its input")
    wanted = rf_ratio(code) * target / measured_gain
    exact = (wanted - BASE) * CODES / SPAN
    if not -0.5 <= exact <= CODES + 0.5:
        raise MeasureError(f"the gain needs code {exact:.1f}, outside 0 to {CODES}")
    return min(CODES, max(0, round(exact)))


def tracking_error(points, full_scale):
    """Worst |output - target| over the points, in percent of full scale, and its input.

    points holds (input, target, output) tuples.
    """
    if not points:
        raise MeasureError("no DC point to judge")
    worst = max(points, key=lambda point: abs(point[2] - point[1]))
    return 100.0 * abs(worst[2] - worst[1]) / full_scale, worst[0]


TRIM_TARGET = centred_target(RF_DRIFT_HOT, RF_DRIFT_COLD)
