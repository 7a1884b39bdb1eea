"""Trim, then DC tracking of the whole circuit at one corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

from loop.run import FULL_SCALE, PERIOD, ROOT, Run, codes_for, edge_time, simulate
from measure import MeasureError
from measure.average import sliding_corrected, window_average
from measure.trim import gain, tracking_error, trim_code

SETTLE = 10
WINDOW = 24
STARTS = 14
REFERENCE_CODE = 64
INTEGRATOR_RATIO = 8.0
LEVELS = [-0.5, 0.0, 0.5]
RF_CODES = [0, 5, 54, 119, 127]
SAMPLE_BEFORE_EDGE = 2e-9


def averaged_output(run):
    """Charge-corrected output averaged over sliding windows, and the summing nodes' common mode."""
    data = run.data
    time = data["time"]
    starts = [edge_time(SETTLE + index) - SAMPLE_BEFORE_EDGE for index in range(STARTS)]
    output = data["v(hp)"] - data["v(hn)"]
    state = data["v(x1.y1p)"] - data["v(x1.y1n)"]
    corrected, _ = sliding_corrected(time, output, state, starts, WINDOW, PERIOD, INTEGRATOR_RATIO)
    stop = starts[-1] + WINDOW * PERIOD
    common = window_average(time, (data["v(x1.xint1.sp)"] + data["v(x1.xint1.sn)"]) / 2, starts[0], stop)
    return corrected, common


def rf_table(folder, header, netlist, temperature, supply):
    """Resistance of rf_array at the codes that bound the trim range."""
    lines = [f"* rf_array at {temperature:g} C", f".include {header}", f".temp {temperature:g}", f".include {netlist}",
             f"VSUPPLY vdd 0 {supply:g}", "VA a 0 0.6"]
    for code in RF_CODES:
        # a segment's bypass switch conducts while its bit is low
        bypass = " ".join("0" if (code >> bit) & 1 else "vdd" for bit in range(6, -1, -1))
        lines += [f"VB{code} b{code} 0 0.3", f"X{code} a b{code} {bypass} 0 rf_array"]
    lines += [".control", "op"] + [f"print 0.3/i(vb{code})/1000" for code in RF_CODES] + ["quit", ".endc", ".end"]
    path = folder / f"rf_{temperature:g}c.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    values = [float(value) for value in re.findall(r"(?m)^0\.3/i\(vb\d+\)/1000 = (\S+)", done.stdout)]
    if done.returncode != 0 or len(values) != len(RF_CODES) or min(values) <= 0:
        raise MeasureError(f"rf_array table at {temperature:g} C failed; see {path}")
    return dict(zip(RF_CODES, values))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    trim_supply = float(os.environ["SIGNOFF_TRIM_VDD"])
    trim_temperature = float(os.environ["SIGNOFF_TRIM_TEMP"])
    clocks = SETTLE + STARTS + WINDOW

    print(f"loop_dc at {os.environ.get('SIGNOFF_CORNER')}: rf_array table", flush=True)
    for temperature, volts in ((trim_temperature, trim_supply), (85.0, supply)):
        for code, kohm in rf_table(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temperature, volts).items():
            print(f"rf_code{code}_{temperature:g}c_kohm = {kohm:.4f}")

    print("trim: two runs at the reference code", flush=True)
    high, low = simulate([Run("trim_high", codes_for(0.5, clocks), REFERENCE_CODE, trim_supply, trim_temperature),
                          Run("trim_low", codes_for(-0.5, clocks), REFERENCE_CODE, trim_supply, trim_temperature)], folder)
    measured = gain(averaged_output(high)[0], averaged_output(low)[0], 0.5 * FULL_SCALE, -0.5 * FULL_SCALE)
    code = trim_code(measured, REFERENCE_CODE)
    print(f"trim_gain_ref = {measured:.5f}")
    print(f"trim_code = {code}")

    print("DC points at the corner, at the trim code", flush=True)
    points = simulate([Run(f"dc_{index}", codes_for(level, clocks), code, supply) for index, level in enumerate(LEVELS)], folder)

    # the +1/2 point checks the trim where the corner runs at the trim conditions
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if supply == trim_supply and temperature == trim_temperature:
        check = averaged_output(points[LEVELS.index(0.5)])[0]
        print(f"trim_check_err_pct = {100 * (check - 0.5 * FULL_SCALE) / FULL_SCALE:.4f}")

    judged = []
    for level, run in zip(LEVELS, points):
        output, common = averaged_output(run)
        tag = {-0.5: "minus_half", 0.0: "zero", 0.5: "plus_half"}[level]
        print(f"out_{tag}_mv = {1000 * output:.3f}")
        print(f"sum_cm_{tag}_mv = {1000 * common:.2f}")
        judged.append((level, level * FULL_SCALE, output))
    error, worst = tracking_error(judged, FULL_SCALE)
    print(f"track_err_pct = {error:.4f}")

    every = [high, low, *points]
    print(f"cpu_s_per_clock = {max(run.cpu_seconds for run in every) / clocks:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError) as error:
        print(f"loop_dc failed: {error}", file=sys.stderr)
        sys.exit(1)
