"""Three-level input streams for the loop model."""

import math

from measure import MeasureError


def tone_codes(clocks, cycles, window, amplitude, offset=0.0):
    """Three-level codes of a sine with `cycles` whole periods in every `window` clocks, second-order shaped.

    The SoC's noise shaper is outside the IP, so the stream comes from a second-order error-feedback
    modulator, whose in-band error lies some 30 dB under the loop's own at OSR 160.
    """
    if clocks <= 0 or cycles <= 0 or cycles >= window / 2:
        raise MeasureError(f"{cycles} cycles in {window} clocks is not a tone")
    if not 0 <= abs(offset) + amplitude <= 0.75:
        raise MeasureError(f"amplitude {amplitude} with offset {offset} is outside the stable range")
    codes, last, before = [], 0.0, 0.0
    for index in range(clocks):
        wanted = offset + amplitude * math.sin(2 * math.pi * cycles * index / window)
        value = wanted + 2 * last - before
        code = 1 if value >= 0.5 else (-1 if value <= -0.5 else 0)
        before, last = last, value - code
        codes.append(code)
    return codes
