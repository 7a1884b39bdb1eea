"""Full-scale stream: +1 for 200 clocks, then -1, on the whole circuit."""

import os
from pathlib import Path

import numpy as np

from loop.dc import solve_trim, trim_runs
from loop.run import Run, edge_time, run_bench, simulate
from measure.average import charge_corrected, value_at, window_average

HALF = 200
TAIL = 100
INTEGRATOR_RATIO = 8.0


def tail_average(run, end):
    """Charge-corrected output over the last TAIL clocks before clock `end`."""
    time = run.data["time"]
    output = run.data["v(hp)"] - run.data["v(hn)"]
    state = run.data["v(x1.y1p)"] - run.data["v(x1.y1n)"]
    start, stop = edge_time(end - TAIL), edge_time(end)
    plain = window_average(time, output, start, stop)
    return charge_corrected(plain, value_at(time, state, start), value_at(time, state, stop), TAIL, INTEGRATOR_RATIO)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # trim as loop_dc does, so that every corner streams at its own trim code
    print(f"fullscale at {os.environ.get('SIGNOFF_CORNER')}: trim runs", flush=True)
    high, low = simulate(trim_runs(float(os.environ["SIGNOFF_TRIM_VDD"]), float(os.environ["SIGNOFF_TRIM_TEMP"])), folder)
    _, code = solve_trim(high, low, float(os.environ["SIGNOFF_VREF"]))
    print(f"trim_code = {code}")

    print(f"fullscale: +1 for {HALF} clocks, then -1", flush=True)
    (run,) = simulate([Run("fullscale", [1] * HALF + [-1] * HALF, code, supply)], folder)
    data = run.data
    after = data["time"] > edge_time(20)
    for name, positive, negative in (("y1", "v(x1.y1p)", "v(x1.y1n)"), ("y2", "v(x1.y2p)", "v(x1.y2n)")):
        swing = np.abs(data[positive] - data[negative])[after]
        print(f"{name}_peak_mv = {1000 * swing.max():.1f}")
    print(f"out_plus_mv = {1000 * tail_average(run, HALF):.2f}")
    print(f"out_minus_mv = {1000 * tail_average(run, 2 * HALF):.2f}")
    print(f"cpu_s_per_clock = {run.cpu_seconds / (2 * HALF):.3f}")
    return 0


if __name__ == "__main__":
    run_bench("fullscale", main)
