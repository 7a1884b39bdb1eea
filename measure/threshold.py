"""Comparator trip points and decision delay from a slow ramp through the quantizer thresholds."""

import argparse
import os
import sys

import numpy as np

from measure import MeasureError, load_rows


def load(path):
    data = load_rows(path, 3, 8, "wrdata columns of strobe, u, QP and QN")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not increase")
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def rising_crossings(time, signal, level):
    """Interpolated times at which signal rises through level."""
    index = np.where((signal[:-1] < level) & (signal[1:] >= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, strobe, u, qp, qn, period, skip=2):
    """Sample u at each strobe rising edge and both outputs half a period later."""
    high = np.max(strobe)
    if not high > 0:
        raise MeasureError("strobe never rises")
    level = high / 2
    edges = rising_crossings(time, strobe, level)
    edges = edges[edges + period / 2 <= time[-1]]

    # skip the edges before the first auto-zero has settled
    edges = edges[skip:]
    if len(edges) < 2:
        raise MeasureError("fewer than two complete strobe periods")
    u_edge = np.interp(edges, time, u)
    read = edges + period / 2
    p_bits = np.interp(read, time, qp) > level
    n_bits = np.interp(read, time, qn) > level
    return edges, u_edge, p_bits, n_bits, level


def trip(u_edge, bits, rising, name, max_step):
    """Trip point of one output, the midpoint between its last wrong and first right decision.

    rising: the output must go high as u rises (QP) or low as u rises (QN).
    """
    order = np.argsort(u_edge, kind="stable")
    u_sorted = u_edge[order]
    want = bits[order] if rising else ~bits[order]
    if not want.any():
        raise MeasureError(f"{name} never trips in the ramp")
    if want.all():
        raise MeasureError(f"{name} is already tripped at the start of the ramp")
    if not want[-1] or want[0]:
        raise MeasureError(f"{name} trips with the wrong polarity")
    last_wrong = np.where(~want)[0][-1]

    # a trip inside a jump of the ramp lies outside the searched windows
    if u_sorted[last_wrong + 1] - u_sorted[last_wrong] > max_step:
        raise MeasureError(f"{name} trips outside the ramp windows")
    return 0.5 * (u_sorted[last_wrong] + u_sorted[last_wrong + 1])


def delay(time, edges, u_edge, bits, output, level, threshold, min_overdrive, period, name):
    """Worst time from a strobe edge to the output crossing level, over the changes of output
    whose input lay at least min_overdrive from threshold."""
    worst = None
    for index in range(1, len(edges)):
        if bits[index] == bits[index - 1] or abs(u_edge[index] - threshold) < min_overdrive:
            continue
        signal = output if bits[index] else -output
        crossings = rising_crossings(time, signal, level if bits[index] else -level)
        crossings = crossings[(crossings > edges[index]) & (crossings < edges[index] + period / 2)]
        if len(crossings) == 0:
            raise MeasureError(f"{name} does not settle within half a period of the strobe at {edges[index]:.4g} s")
        value = crossings[0] - edges[index]
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise MeasureError(f"{name} never changes with an overdrive of {min_overdrive * 1e3:g} mV")
    return worst


def measure(path, vq, period, max_step=0.0035, min_overdrive=0.008):
    time, strobe, u, qp, qn = load(path)
    edges, u_edge, p_bits, n_bits, level = decisions(time, strobe, u, qp, qn, period)
    trip_p = trip(u_edge, p_bits, True, "QP", max_step)
    trip_n = trip(u_edge, n_bits, False, "QN", max_step)
    offset = max(abs(trip_p - vq), abs(trip_n + vq))
    delay_p = delay(time, edges, u_edge, p_bits, qp, level, vq, min_overdrive, period, "QP")
    delay_n = delay(time, edges, u_edge, n_bits, qn, level, -vq, min_overdrive, period, "QN")
    return trip_p, trip_n, offset, max(delay_p, delay_n)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file: strobe, u, QP, QN (default: cmp_offset.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vq", type=float, default=0.05, help="designed threshold in V")
    parser.add_argument("--period", type=float, default=156.25e-9, help="clock period in s")
    args = parser.parse_args(argv)
    if args.file is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("threshold: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        args.file = os.path.join(os.environ["SIGNOFF_DIR"], "cmp_offset.txt")

    print(f"reading {args.file}", file=sys.stderr)
    try:
        trip_p, trip_n, offset, worst_delay = measure(args.file, args.vq, args.period)
    except MeasureError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    print(f"trip_p_mv = {trip_p * 1e3:.2f}")
    print(f"trip_n_mv = {trip_n * 1e3:.2f}")
    print(f"offset_mv = {offset * 1e3:.2f}")
    print(f"delay_ns = {worst_delay * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
