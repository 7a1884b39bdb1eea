"""qsum through the kit's stock OpenROAD flow, routed, and timed at the slow and fast corners."""

import json
import os
import re
import shutil
import tempfile
from pathlib import Path

from loop.run import run_bench
from measure import MeasureError
from qsum import run_logged

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "qsum" / "flow" / "config.mk"
SLACK = ROOT / "qsum" / "flow" / "slack.tcl"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DERATE = {"early": 0.95, "late": 1.05}
CORES = 2
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
DERATE_LINE = re.compile(r"^set_timing_derate -(early|late) (\S+)$")
VIOLATIONS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasureError(f"{what} is {value}")
    return value


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if match:
            if match[1] in found:
                raise MeasureError(f"worst slack {match[1]} was reported twice")
            found[match[1]] = number(match[2], f"worst slack {match[1]}")
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise MeasureError(f"no worst slack {' or '.join(missing)} in the timing report")
    return found["max"], found["min"]


def worst_of(corners):
    """The smallest setup and the smallest hold slack over every corner, each with its corner."""
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise MeasureError(f"no slack at the {', '.join(missing)} corner")
    setup = min((corners[name][0], name) for name in CORNERS)
    hold = min((corners[name][1], name) for name in CORNERS)
    return setup, hold


def route_violations(metrics):
    """DRC errors left by the detailed router and nets that break the antenna rule."""
    missing = [key for key in VIOLATIONS if key not in metrics]
    if missing:
        raise MeasureError(f"the route metrics have no {', '.join(missing)}")
    counts = [metrics[key] for key in VIOLATIONS]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise MeasureError(f"route violation counts {counts} are not whole numbers")
    return sum(counts)


def derate(sdc_text):
    """The early and late derating factors of the final SDC, which must be the 5% that the flow is judged with."""
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            found[match[1]] = number(match[2], f"the {match[1]} derate")
    if found != DERATE:
        raise MeasureError(f"the final SDC derates by {found or 'nothing'}, where {DERATE} is wanted")
    return found


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not hold the OpenROAD flow")
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="qsum_flow_")) / "flow"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Yosys's abc can hang where TMPDIR is long, so the flow gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    print(f"qsum_flow: stock flow on {PLATFORM}, {CORES} cores, in {folder}", flush=True)
    run_logged(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"QSUM_ROOT={ROOT}",
         f"WORK_HOME={folder}", f"NUM_CORES={CORES}"], folder, "flow.log", environment)
    results = folder / "results" / PLATFORM / "qsum" / "base"
    metrics_path = folder / "logs" / PLATFORM / "qsum" / "base" / "5_2_route.json"
    for path in (results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef", metrics_path):
        if not path.is_file():
            raise MeasureError(f"the flow left no {path.name}")

    # routing, then the derate the timing is read with
    violations = route_violations(json.loads(metrics_path.read_text()))
    print(f"qsum_flow: routed, {violations} DRC and antenna violations", flush=True)
    factors = derate((results / "6_final.sdc").read_text())
    print(f"qsum_flow: derate early {factors['early']}, late {factors['late']}", flush=True)

    # each corner on its own
    corners = {}
    for name, liberty in CORNERS.items():
        liberty_path = Path(flow_home) / "platforms" / PLATFORM / "lib" / liberty
        timing_env = dict(environment, QSUM_LIBERTY=str(liberty_path), QSUM_RESULTS=str(results))
        report = run_logged(["openroad", "-exit", "-no_init", str(SLACK)], folder, f"slack_{name}.log", timing_env)
        corners[name] = worst_slacks(report)
        print(f"qsum_flow: {name} corner, setup slack {corners[name][0]:.4f} ns, hold slack {corners[name][1]:.4f} ns",
              flush=True)
    (setup, setup_corner), (hold, hold_corner) = worst_of(corners)
    print(f"qsum_flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    run_bench("qsum_flow", main)
