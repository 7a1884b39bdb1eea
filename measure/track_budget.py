"""Tracking error of the first integrator from its DC networks and ota1's offset."""

import argparse
import copy
import os
import sys

import numpy as np

from measure import MeasureError, load_headed
from measure.trim import REFERENCE_CODE, TRIM_TARGET, rf_ratio, tracking_error, trim_code

CLOCK = 6.4e6
LEVELS = (-0.5, 0.0, 0.5)
NETWORK = ("vsup", "vsum", "vref", "offset", "fp_lo", "fp_hi", "fn_lo", "fn_hi",
           "cp_lo", "cp_hi", "cn_lo", "cn_hi", "gp", "gn")
CS1 = ("cpa", "cpb", "cna", "cnb")


def read_row(path, names):
    """First data row of an ngspice wrdata file, as a dict of the named columns."""
    header, rows = load_headed(path)
    if rows.shape[0] < 1 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1] if rows.size else 0} columns under a header of {len(header)}")
    row = dict(zip(header, rows[0]))
    absent = [name for name in names if name not in row]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    values = {name: float(row[name]) for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise MeasureError(f"{path}: data not finite")
    return values


class Side:
    """Conductances into one summing node and its two CS1 halves."""

    def __init__(self, network, caps, side):
        high = network["vsup"] - network["vsum"]
        low = -network["vsum"]
        self.rf_high = network[f"f{side}_hi"] / high
        self.rf_low = network[f"f{side}_lo"] / low
        self.cancel_high = network[f"c{side}_hi"] / high
        self.cancel_low = network[f"c{side}_lo"] / low
        self.ground = network[f"g{side}"] / low
        self.cap_a = caps[f"c{side}a"]
        self.cap_b = caps[f"c{side}b"]
        for name, value in vars(self).items():
            if not value > 0:
                raise MeasureError(f"side {side}: {name} = {value:g} is not positive")

    def scaled(self, factor):
        """The same side with every rf_array conductance multiplied by factor."""
        scaled = copy.copy(self)
        for name in ("rf_high", "rf_low", "cancel_high", "cancel_low", "ground"):
            setattr(scaled, name, getattr(self, name) * factor)
        return scaled


def sampled_to_ground(side, level, plus_side):
    """CS1 capacitance whose bottom plate sits at VSS in phase 1, averaged over the input's codes.

    +1 puts VREF on both P halves, -1 on both N halves, 0 on the A half of each side.
    """
    both = side.cap_a + side.cap_b
    share = abs(level)
    if (level > 0) == plus_side:
        return (1 - share) * side.cap_b
    return share * both + (1 - share) * side.cap_b


def node_level(side, bridge, level, vsup, vref, plus_side):
    """Summing-node voltage that balances the side's average currents at bridge density u.

    u > 0 is the share of +1 states and u < 0 that of -1; the rest are state 0, in which
    the cancel drive CX is at the supply.
    """
    high = max(bridge, 0.0) if plus_side else max(-bridge, 0.0)
    zero = 1.0 - abs(bridge)
    source = (side.rf_high * high * vsup + side.cancel_high * zero * vsup
              + CLOCK * vref * sampled_to_ground(side, level, plus_side))
    load = (side.rf_high * high + side.rf_low * (1.0 - high)
            + side.cancel_high * zero + side.cancel_low * (1.0 - zero)
            + side.ground + CLOCK * (side.cap_a + side.cap_b))
    return source / load


def averaged_output(plus, minus, level, vsup, vref, offset):
    """Averaged V(HP) - V(HN) at which the loop balances a DC input of level x full scale.

    offset is V(SN) - V(SP) that ota1 needs at its inputs to hold its output still.
    """
    def mismatch(bridge):
        return (node_level(minus, bridge, level, vsup, vref, False)
                - node_level(plus, bridge, level, vsup, vref, True) - offset)

    low, high = -1.0, 1.0
    if not mismatch(low) > 0 > mismatch(high):
        raise MeasureError(f"no bridge density balances the input {level:+g}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
    return vsup * 0.5 * (low + high)


def outputs(network, caps, factor=1.0):
    plus = Side(network, caps, "p").scaled(factor)
    minus = Side(network, caps, "n").scaled(factor)
    return [averaged_output(plus, minus, level, network["vsup"], network["vref"], network["offset"])
            for level in LEVELS]


def drifts(rf_cold, rf_trim, rf_hot):
    """RF's relative change from the trim temperature to 85 C and to 0 C, both sides together."""
    return (sum(rf_hot.values()) / sum(rf_trim.values()) - 1,
            sum(rf_cold.values()) / sum(rf_trim.values()) - 1)


def budget(trim, trim_caps, corner, corner_caps, target=TRIM_TARGET):
    """Worst tracking error at the corner after trim, in percent of full scale, with its parts."""
    full_scale = corner["vref"]

    # trim at the reference code onto the target
    low, _, high = outputs(trim, trim_caps)
    code = trim_code((high - low) / (LEVELS[-1] - LEVELS[0]) / trim["vref"], REFERENCE_CODE, target)

    # every rf_array copy follows the code, so its conductance scales with 1 / RF
    factor = rf_ratio(REFERENCE_CODE) / rf_ratio(code)
    points = [(level, level * full_scale, output)
              for level, output in zip(LEVELS, outputs(corner, corner_caps, factor))]
    error, worst = tracking_error(points, full_scale)
    return error, {"code": code, "target": target, "worst_level": worst,
                   "outputs_mv": [1000 * point[2] for point in points]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("track_budget: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        def path(name):
            return os.path.join(args.dir, name)

        rf = [read_row(path(f"budget_rf_{temperature}c.txt"), ("rf_p", "rf_n")) for temperature in (0, 27, 85)]
        drift_hot, drift_cold = drifts(*rf)
        corner = read_row(path("budget_corner.txt"), NETWORK)
        error, parts = budget(read_row(path("budget_trim.txt"), NETWORK), read_row(path("budget_trim_cs1.txt"), CS1),
                              corner, read_row(path("budget_corner_cs1.txt"), CS1))
        offset = corner["offset"]
    except MeasureError as error:
        print(f"track_budget: {error}", file=sys.stderr)
        return 1
    print(f"track_budget: code {parts['code']}, target {parts['target']:.5f}, ota1 offset "
          f"{1000 * offset:+.3f} mV, outputs " + ", ".join(f"{value:+.2f}" for value in parts["outputs_mv"])
          + f" mV, worst at {parts['worst_level']:+g}", file=sys.stderr)
    print(f"track_budget_pct = {error:.4f}")
    print(f"ota1_offset_mv = {1000 * offset:.4f}")
    print(f"rf_drift_hot_pct = {100 * drift_hot:.4f}")
    print(f"rf_drift_cold_pct = {100 * drift_cold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
