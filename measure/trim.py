"""Trim code and tracking error arithmetic."""

from measure.average import MeasureError

CODES = 127
BASE = 0.78
SPAN = 0.44


def rf_ratio(code):
    """RF over RF_MID at a trim code."""
    return BASE + SPAN * code / CODES


def gain(output_high, output_low, input_high, input_low):
    """Slope of averaged output against input between two DC points."""
    if input_high == input_low:
        raise MeasureError("the two inputs are equal, so they give no gain")
    return (output_high - output_low) / (input_high - input_low)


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
