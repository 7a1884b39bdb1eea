"""DC supply rejection of the whole circuit, and its power-up hold."""

from loop.dc import CLOCKS
from loop.guard import BRIDGE_PROBES, LEVEL, late_figures, late_start, recovered_average, recovered_median
from loop.run import FULL_SCALE, TYPICAL_CODE, Run, codes_for

# PVDD 10% below and above VDD
POWER_STEPS = {"low": 0.9, "high": 1.1}


def supply_runs(supply):
    """+1/2 of full scale at the typical trim code, PVDD low and high with VDD held.

    CLK starts late in both, so that they also show the guard holding the bridge at 0 from power-up.
    """
    return [Run(f"pvdd_{tag}", codes_for(LEVEL, CLOCKS), TYPICAL_CODE, supply, power=round(step * supply, 6),
                clock_delay=late_start(), probes=BRIDGE_PROBES)
            for tag, step in POWER_STEPS.items()]


def rejection(outputs):
    """Change of averaged output (the median of the windows) from PVDD low to PVDD high, in % of full scale."""
    return 100.0 * abs(outputs["high"] - outputs["low"]) / FULL_SCALE


def report_supply(runs, supply):
    """Print each PVDD level's output and late-clock figures, the change, and the worse late-clock figures."""
    outputs, late = {}, {}
    for tag, run in zip(POWER_STEPS, runs):
        outputs[tag] = recovered_median(run, 0)
        print(f"pvdd_{tag}_v = {run.power:g}")
        print(f"out_pvdd_{tag}_mv = {1000 * outputs[tag]:.3f}")
        print(f"out_pvdd_{tag}_mean_mv = {1000 * recovered_average(run, 0):.3f}")
        for name, value in late_figures(run, supply).items():
            print(f"{name}_pvdd_{tag} = {value:.4f}")
            late[name] = max(late.get(name, value), value)
    print(f"pvdd_change_pct = {rejection(outputs):.4f}")
    for name, value in late.items():
        print(f"{name} = {value:.4f}")
