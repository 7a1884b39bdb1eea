"""Loop gain, crossing and phase margin from double injection."""

import argparse
import os
import sys

import numpy as np

from measure import MeasureError, load_headed


def read_wrdata(path):
    """Return frequency and a dict of complex vectors from an ngspice wrdata file."""
    header, rows = load_headed(path)
    if len(header) < 3 or header[0] != "frequency" or (len(header) - 1) % 2:
        raise MeasureError(f"{path}: header is not 'frequency' and complex columns")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, "
                           f"header has {len(header)}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: data not finite")
    vectors = {}
    for column in range(1, len(header), 2):
        name = header[column]
        if header[column + 1] != name:
            raise MeasureError(f"{path}: column {name} has no imaginary part")
        vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
    return rows[:, 0], vectors


def combine(tv, ti):
    """Loop gain from voltage and current injection at the same break.

    tv is -v(return side) / v(loop input side) with a series voltage source,
    ti is i(return side) / i(loop input side) with a shunt current source.
    """
    return (tv * ti - 1) / (tv + ti + 2)


def crossing(frequency, gain):
    """Highest frequency where |gain| falls through 1, and the phase margin there."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # anchor the unwrapped phase where the loop gain peaks
    peak = np.argmax(magnitude)
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    if abs(phase[peak]) > 120:
        raise MeasureError(f"loop gain is regenerative at its peak "
                           f"({phase[peak]:.0f} degrees at {frequency[peak]:.3g} Hz)")
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 1")
    k = falls[-1]
    if magnitude[k + 1] <= 0:
        raise MeasureError("loop gain is zero next to its crossing")
    log_f = np.log10(frequency[k:k + 2])
    log_m = np.log10(magnitude[k:k + 2])
    t = log_m[0] / (log_m[0] - log_m[1])
    f_cross = 10 ** (log_f[0] + t * (log_f[1] - log_f[0]))
    phase_cross = phase[k] + t * (phase[k + 1] - phase[k])
    return f_cross, 180.0 - abs(phase_cross)


def measure_case(directory, case):
    """Figures of one held phase: gain_db, ugb_mhz, pm_deg, cm_pm_deg."""
    parts = {}
    for part, names in (("dmv", ("a_dm", "gol")), ("dmi", ("b_dm",)),
                        ("cmv", ("a_cm",)), ("cmi", ("b_cm",))):
        path = os.path.join(directory, f"loop_{case}_{part}.txt")
        frequency, vectors = read_wrdata(path)
        for name in names:
            if name not in vectors:
                raise MeasureError(f"{path}: no column {name}")
            parts[name] = vectors[name]
        if "frequency" in parts and not np.allclose(parts["frequency"], frequency):
            raise MeasureError(f"{path}: frequencies differ from the other runs")
        parts["frequency"] = frequency

    frequency = parts["frequency"]
    differential = combine(parts["a_dm"], parts["b_dm"])
    common = combine(parts["a_cm"], parts["b_cm"])
    ugb, pm = crossing(frequency, differential)
    _, cm_pm = crossing(frequency, common)
    return {
        "gain_db": 20 * np.log10(abs(parts["gol"][0])),
        "ugb_mhz": ugb / 1e6,
        "pm_deg": pm,
        "cm_pm_deg": cm_pm,
    }


# held phases and differential output offsets (mV a side) that the bench writes
PHASES = (1, 2)
OFFSETS_MV = (0, 150, -150, 250, -250)
CASES = [f"p{phase}_{offset}" for phase in PHASES for offset in OFFSETS_MV]


def worst(results):
    """Smallest value of each figure over (case, figures) pairs, with the case that gave it."""
    if not results:
        raise MeasureError("no cases")
    figures = {}
    for name in results[0][1]:
        case, result = min(results, key=lambda item: item[1][name])
        figures[name] = (result[name], case)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", default=CASES,
                        help="file prefixes after loop_ (default: every phase and offset)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("loopgain: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        results = []
        for case in args.cases:
            result = measure_case(args.dir, case)
            print(f"loopgain: case {case}: " + ", ".join(
                f"{name} {value:.2f}" for name, value in result.items()), file=sys.stderr)
            results.append((case, result))
        figures = worst(results)
    except MeasureError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, (value, case) in figures.items():
        print(f"loopgain: worst {name} in case {case}", file=sys.stderr)
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
