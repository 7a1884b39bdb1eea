"""Guard of the whole circuit (CLK stopped, test mode entered and left) and its DC supply rejection."""

import os
from pathlib import Path

import numpy as np

from loop.dc import CLOCKS, INTEGRATOR_RATIO, SAMPLE_BEFORE_EDGE, SETTLE, STARTS, WINDOW
from loop.run import FIRST_EDGE, FULL_SCALE, PERIOD, RAMP, TYPICAL_CODE, Run, codes_for, run_bench, simulate
from measure import MeasureError
from measure.average import corrected_windows, median_level
from measure.bridge import nov_figures

LEVEL = 0.5
STOP_SECONDS = 5e-6
LATE_SECONDS = 5e-6
# clocks before the stop and before TEN rises, and TEN high
BEFORE_STOP = 8
BEFORE_TEST = 8
TEST_CLOCKS = 6
# loop_dc's settling and windows after each restart, which end inside the 40 clocks allowed
RECOVERY = CLOCKS
# TEN changes 0.3 of a period after a rising CLK edge, away from every edge
TEST_PHASE = 0.3
# the bridge is at 0 while both outputs stay below a tenth of the supply
ZERO_SHARE = 0.1
TEST_STATE = 1

BRIDGE_PROBES = ["v(x1.hpon)", "v(x1.hnon)", "v(x1.gpp)", "v(x1.gnp)", "v(x1.gpn)", "v(x1.gnn)",
                 "v(pvdd)", "v(vdd)", "v(x1.rst)"]
CURRENT_PROBES = [f"@n.x1.xbridge.xm{device}.nsg13_lv_{kind}[ids]"
                  for device, kind in (("pp", "pmos"), ("np", "nmos"), ("pn", "pmos"), ("nn", "nmos"))]
THRESHOLD_PROBES = ["@n.xrep.xmnn.nsg13_lv_nmos[vth]", "@n.xrep.xmpp.nsg13_lv_pmos[vth]"]


def replica(supply):
    """hbridge biased at half the supply across each switch, for the power devices' thresholds."""
    return ["* threshold replica, off the IP's supplies",
            "XREP vthgp 0 prepd vthgn repd repd prepd 0 hbridge",
            f"VREPP prepd 0 {supply:g}", f"VREPGP vthgp 0 {supply - 0.4:g}", "VREPGN vthgn 0 0.4",
            f"VREPD repd 0 {supply / 2:g}"]


def stop_run(supply):
    return Run("clk_stop", codes_for(LEVEL, BEFORE_STOP + RECOVERY), TYPICAL_CODE, supply,
               pause=(BEFORE_STOP, STOP_SECONDS), probes=BRIDGE_PROBES)


def late_start():
    """Clock delay that puts the first CLK edge LATE_SECONDS after the supplies reach their level."""
    return RAMP + LATE_SECONDS - FIRST_EDGE


def test_run(supply):
    run = Run("test_mode", codes_for(LEVEL, BEFORE_TEST + TEST_CLOCKS + 1 + RECOVERY), TYPICAL_CODE, supply,
              probes=BRIDGE_PROBES + CURRENT_PROBES + THRESHOLD_PROBES)
    raised = run.edge(BEFORE_TEST) + TEST_PHASE * PERIOD
    released = run.edge(BEFORE_TEST + TEST_CLOCKS) + TEST_PHASE * PERIOD
    run.test = [(RAMP, False, TEST_STATE), (raised, True, TEST_STATE), (released, False, TEST_STATE)]
    run.extra = replica(supply)
    return run


def span(time, begin, end):
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"span {begin:g} to {end:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return (time >= begin) & (time <= end)


def peak(time, values, begin, end):
    """Largest |value| between begin and end."""
    inside = span(time, begin, end)
    edges = np.interp([begin, end], time, values)
    return float(max(np.max(np.abs(values[inside])), np.max(np.abs(edges))))


def settled_since(time, held, begin, end):
    """Seconds from begin until `held` (a boolean a sample) holds for good up to end.

    Fails where it does not hold at end. A condition that holds from begin reads 0.
    """
    inside = span(time, begin, end)
    times, flags = time[inside], held[inside]
    if not flags[-1]:
        raise MeasureError(f"the condition does not hold at {end:g} s")
    broken = np.nonzero(~flags)[0]
    if not len(broken):
        return 0.0
    return float(times[broken[-1] + 1] - begin)


def bridge_zero(data, supply):
    return np.maximum(data["v(hp)"], data["v(hn)"]) < ZERO_SHARE * supply


def bridge_state(data, code, supply):
    """Samples at which the bridge sits in state code (+1: HP high and HN low)."""
    high = supply / 2
    hp, hn = data["v(hp)"] > high, data["v(hn)"] > high
    if code > 0:
        return hp & ~hn
    if code < 0:
        return hn & ~hp
    return ~hp & ~hn


def recovered_windows(run, first):
    """Charge-corrected output over loop_dc's sliding windows, counted from edge `first`."""
    starts = [run.edge(first + SETTLE + index) - SAMPLE_BEFORE_EDGE for index in range(STARTS)]
    data = run.data
    output = data["v(hp)"] - data["v(hn)"]
    state = data["v(x1.y1p)"] - data["v(x1.y1n)"]
    return corrected_windows(data["time"], output, state, starts, WINDOW, PERIOD, INTEGRATOR_RATIO)


def recovered_average(run, first):
    """Mean of the recovered windows, as loop_dc takes it."""
    return float(np.mean(recovered_windows(run, first)))


def recovered_median(run, first):
    return median_level(recovered_windows(run, first))


def tracking(run, first):
    """|recovered average - input| in % of full scale, the windows ending RECOVERY clocks after edge `first`."""
    return 100.0 * abs(recovered_average(run, first) - LEVEL * FULL_SCALE) / FULL_SCALE


def integrator_peak(data, begin, end):
    """Largest differential output of either integrator between begin and end, in volts."""
    time = data["time"]
    return max(peak(time, data["v(x1.y1p)"] - data["v(x1.y1n)"], begin, end),
               peak(time, data["v(x1.y2p)"] - data["v(x1.y2n)"], begin, end))


def reset_since(data, supply, begin, end):
    return settled_since(data["time"], data["v(x1.rst)"] > supply / 2, begin, end)


def stop_figures(run, supply):
    """Times from the last edge before the stop until the bridge is at 0 and both integrators are
    held in reset, what is left on them in the last microsecond before CLK restarts, and the
    tracking after the restart."""
    data = run.data
    last, restart = run.edge(BEFORE_STOP - 1), run.edge(BEFORE_STOP)
    zero = settled_since(data["time"], bridge_zero(data, supply), last, restart)
    reset = reset_since(data, supply, last, restart)
    return {"stop_zero_us": 1e6 * zero, "stop_reset_us": 1e6 * reset,
            "stop_integrator_mv": 1000 * integrator_peak(data, restart - 1e-6, restart),
            "stop_track_pct": tracking(run, BEFORE_STOP)}


def late_figures(run, supply):
    """Highest output from the end of the supply ramp to the first CLK edge, and during the ramp
    (where the logic has no supply yet), the reset and the tracking after the first edge."""
    data = run.data
    time, first = data["time"], run.edge(0)
    highest = lambda begin, end: max(peak(time, data["v(hp)"], begin, end), peak(time, data["v(hn)"], begin, end))
    return {"late_bridge_peak_mv": 1000 * highest(RAMP, first),
            "late_ramp_peak_mv": 1000 * highest(0.0, RAMP),
            "late_ramp_difference_mv": 1000 * peak(time, data["v(hp)"] - data["v(hn)"], 0.0, RAMP),
            "late_reset_us": 1e6 * reset_since(data, supply, RAMP, first),
            "late_integrator_mv": 1000 * integrator_peak(data, RAMP, first),
            "late_track_pct": tracking(run, 0)}


def bridge_table(data):
    """The loop run's bridge nodes under the names of bridge_nov's columns; the loop runs tie VSS and
    PVSS to ground."""
    names = {"v(hpon)": "v(x1.hpon)", "v(hnon)": "v(x1.hnon)", "v(gpp)": "v(x1.gpp)", "v(gnp)": "v(x1.gnp)",
             "v(gpn)": "v(x1.gpn)", "v(gnn)": "v(x1.gnn)", "v(hp)": "v(hp)", "v(hn)": "v(hn)",
             "v(pvdd)": "v(pvdd)", "v(vdd)": "v(vdd)",
             "idpp": CURRENT_PROBES[0], "idnp": CURRENT_PROBES[1], "idpn": CURRENT_PROBES[2], "idnn": CURRENT_PROBES[3]}
    ground = np.zeros_like(data["time"])
    return {"time": data["time"], "v(pvss)": ground, "v(vss)": ground,
            **{column: data[probe] for column, probe in names.items()}}


def test_figures(run, supply):
    """Clocks from TEN's rise until the bridge holds TS, the integrators at TEN's release, the
    bridge's dead time and shoot-through over the run, and the tracking after the release."""
    data = run.data
    (raised, _, _), (released, _, _) = run.test[1], run.test[2]
    held = bridge_state(data, TEST_STATE, supply)
    follow = settled_since(data["time"], held, raised, released)
    restart = next(index for index in range(len(run.codes)) if run.edge(index) > released)
    vthn = float(np.median(data[THRESHOLD_PROBES[0]]))
    vthp = float(np.median(data[THRESHOLD_PROBES[1]]))
    # stop before the last clock, whose bridge edges the run does not reach
    table = bridge_table(data)
    keep = table["time"] <= run.edge(len(run.codes) - 1) + PERIOD / 2
    bridge = nov_figures([(run.name, {name: values[keep] for name, values in table.items()})], vthn, vthp, run.edge(0))
    return {"test_follow_clocks": follow / PERIOD,
            "test_integrator_mv": 1000 * integrator_peak(data, released - PERIOD, released),
            "test_dead_ns": bridge["dead_ns"], "test_shoot_ua": bridge["shoot_ua"],
            "test_track_pct": tracking(run, restart)}


def guard_runs(supply):
    return [stop_run(supply), test_run(supply)]


def report_guard(stop, test, supply):
    for figures in (stop_figures(stop, supply), test_figures(test, supply)):
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")


def main():
    from loop.supply import report_supply, supply_runs

    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    print(f"guard_loop at {os.environ.get('SIGNOFF_CORNER')}: CLK stopped, test mode, PVDD low and high", flush=True)
    stop, test, *powered = simulate(guard_runs(supply) + supply_runs(supply), folder)
    report_guard(stop, test, supply)
    report_supply(powered, supply)
    return 0


if __name__ == "__main__":
    run_bench("guard_loop", main)
