"""Phase margins of the second integrator's OTA from loop-gain sweeps."""

import argparse
import os
import sys

import numpy as np

from measure import MeasureError, load_rows


def load(path):
    data = load_rows(path, 3, 4, "wrdata columns of frequency, dB and degrees")
    return data[:, 0], data[:, 1], data[:, 3]


def phase_margin(frequency, gain_db, phase_deg):
    """Margin at the first 0 dB crossing, the phase taken as 0 where the loop gain is a positive real."""
    if gain_db[0] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    below = np.where(gain_db <= 0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 0 dB")

    # refer the low-frequency phase to the (-180, 180] band
    shift = 360.0 * np.round(phase_deg[0] / 360.0)
    phase = phase_deg - shift

    k = below[0]
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    phase_cross = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    unity = 10 ** (x0 + fraction * (x1 - x0))
    return 180.0 + phase_cross, unity


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder of the wrdata files")
    parser.add_argument("--diff", nargs="+", default=["ota2_dm_p1.txt", "ota2_dm_p2.txt"],
                        help="differential loop gain, one file a held phase")
    parser.add_argument("--cm", default="ota2_cm_p2.txt", help="common-mode loop gain in the sensing phase")
    args = parser.parse_args(argv)
    if args.dir is None:
        print("loopgain2: no --dir given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        margins = []
        for name in args.diff:
            margin, unity = phase_margin(*load(os.path.join(args.dir, name)))
            print(f"{name}: {margin:.1f} degrees at {unity / 1e6:.1f} MHz", file=sys.stderr)
            margins.append(margin)
        cm_margin, cm_unity = phase_margin(*load(os.path.join(args.dir, args.cm)))
        print(f"{args.cm}: {cm_margin:.1f} degrees at {cm_unity / 1e6:.1f} MHz", file=sys.stderr)
    except MeasureError as error:
        print(f"loopgain2: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {min(margins):.2f}")
    print(f"cm_pm_deg = {cm_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
