"""Supply power of the whole circuit without the receiver."""

import os
from pathlib import Path

from loop.run import TYPICAL_CODE, Run, codes_for, edge_time, run_bench, simulate
from measure.average import window_average

SETTLE = 8
# whole periods of each level's code pattern: +1, 0 at +-1/2 and 0 at zero
WINDOWS = {"minus_half": 8, "zero": 4, "plus_half": 8}
LEVELS = {"minus_half": -0.5, "zero": 0.0, "plus_half": 0.5}


def supply_power(run, supply):
    """Average power drawn from VDD and PVDD over the clocks after SETTLE, in watts."""
    data = run.data
    start, stop = edge_time(SETTLE), edge_time(len(run.codes))
    drawn = -(data["i(vsupply)"] + data["i(vpower)"]) * supply
    return window_average(data["time"], drawn, start, stop)


def power_runs(supply):
    """One run a level at the typical trim code, with the receiver removed."""
    return [Run(f"power_{tag}", codes_for(level, SETTLE + WINDOWS[tag]), TYPICAL_CODE, supply, receiver=False)
            for tag, level in LEVELS.items()]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    print(f"power at {os.environ.get('SIGNOFF_CORNER')}: three inputs, receiver removed", flush=True)
    runs = power_runs(supply)
    watts = {}
    for tag, run in zip(LEVELS, simulate(runs, folder)):
        watts[tag] = supply_power(run, supply)
        print(f"power_{tag}_mw = {1000 * watts[tag]:.4f}")
    print(f"total_mw = {1000 * max(watts.values()):.4f}")
    return 0


if __name__ == "__main__":
    run_bench("power", main)
