"""Integration method check of the loop runs: CI's decks, the same decks perturbed, and a tighter reltol."""

import dataclasses
import itertools
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from loop import dc, power
from loop.run import FULL_SCALE, METHOD, run_bench, simulate_one
from measure import MeasureError

BLOCKS = ["guard", "bias", "clkgen", "logic_dff", "state_logic", "nov_buf", "hbridge", "int1_core",
          "ota2", "int2_sc", "int2_cmfb", "cmp"]
PERTURBATION = "0.1f"
REFERENCE_METHOD = "klu method=gear reltol=1e-5"
REFERENCE_CORNERS = ["tt", "ss_hot"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3}


def element_nodes(line):
    """Nodes of one SPICE element line; a subcircuit call's nodes are all tokens before its name."""
    tokens = [token for token in line.split() if "=" not in token]
    kind = tokens[0][0].lower()
    if kind == "x":
        return tokens[1:-1]
    if kind in ELEMENT_NODES:
        return tokens[1:1 + ELEMENT_NODES[kind]]
    raise MeasureError(f"cannot read the nodes of '{line}'")


def perturb(netlist, block, value):
    """The netlist with `value` of capacitance to ground on every node of one subcircuit."""
    joined = re.sub(r"\n\+", " ", netlist)
    lines = joined.split("\n")
    begin = next((index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{block}\s", line)), None)
    if begin is None:
        raise MeasureError(f"no subcircuit {block} in the netlist")
    end = next((index for index in range(begin, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"subcircuit {block} has no .ends")
    nodes = [node for node in lines[begin].split()[2:] if "=" not in node]
    for line in lines[begin + 1:end]:
        if line.strip() and line.strip()[0] not in "*.":
            nodes += element_nodes(line)
    unique = [node for node in dict.fromkeys(nodes) if node != "0"]
    added = [f"CPERTURB{index} {node} 0 {value}" for index, node in enumerate(unique)]
    return "\n".join(lines[:end] + added + lines[end:]), len(unique)


def perturbed_netlists(folder, netlist, corner):
    """One perturbed copy of the corner's netlist a block, and the blocks in the order decks take them."""
    text = Path(netlist).read_text()
    paths = {}
    for block in BLOCKS:
        changed, count = perturb(text, block, PERTURBATION)
        path = folder / f"cells_{block}.spice"
        path.write_text(changed)
        paths[block] = path
        print(f"  {block}: {PERTURBATION} on {count} nodes", flush=True)
    # start each corner at another block, so that the corners together perturb every block
    offset = 3 * CORNERS.index(corner) if corner in CORNERS else 0
    return paths, itertools.islice(itertools.cycle(BLOCKS), offset, None)


def run_all(jobs, folder, header, workers):
    """Simulate (run, method, block, netlist) jobs; a run that stops is recorded, not repeated."""
    def one(job):
        run, method, block, netlist = job
        try:
            simulate_one(run, folder, header, str(netlist), method)
            return run, method, block, None
        except MeasureError as error:
            print(f"  {run.name}: stopped ({method}): {error}", flush=True)
            return run, method, block, str(error)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def copies(runs, suffix):
    """Unsimulated copies of runs under new names."""
    return [dataclasses.replace(run, name=f"{run.name}_{suffix}", data={}, cpu_seconds=0.0) for run in runs]


def changes(values):
    """Each copy's value less its deck's, keyed by the copy's name; a stopped run gives none."""
    found = {}
    for name, own in values.items():
        match = re.fullmatch(r"(.+)_(perturbed|reltol1e-5)", name)
        if match:
            base = values.get(match.group(1))
            found[name] = None if own is None or base is None else own - base
    return found


def report(results, values, reference):
    """Print every run, and the largest change of a copy against its deck."""
    found = changes(values)
    print(f"{'run':<28} {'settings':<26} {'perturbed':<12} {'CPU s':>6} {'mV or mW':>9} {'change':>9}")
    for run, method, block, error in results:
        shown = "stopped" if error else f"{values[run.name]:.3f}"
        change = "" if found.get(run.name) is None else f"{found[run.name]:+.3f}"
        print(f"{run.name:<28} {method:<26} {block:<12} {run.cpu_seconds:>6.0f} {shown:>9} {change:>9}")

    def largest(kind, power_runs):
        picked = [abs(change) for name, change in found.items()
                  if change is not None and name.endswith(kind) and name.startswith("power") == power_runs]
        return max(picked, default=0.0)

    print(f"stops = {sum(1 for *_, error in results if error)}")
    print(f"runs = {len(results)}")
    print(f"perturbed_change_pct = {100 * largest('perturbed', False) / (1000 * FULL_SCALE):.4f}")
    print(f"perturbed_power_change_mw = {largest('perturbed', True):.4f}")
    if reference:
        print(f"reltol1e5_change_pct = {100 * largest('reltol1e-5', False) / (1000 * FULL_SCALE):.4f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    trim_supply = float(os.environ["SIGNOFF_TRIM_VDD"])
    trim_temperature = float(os.environ["SIGNOFF_TRIM_TEMP"])
    reference = float(os.environ["SIGNOFF_VREF"])
    workers = int(os.environ.get("LOOP_WORKERS", "8"))
    print(f"method check at {corner}: {METHOD}, perturbed copies, and {REFERENCE_METHOD} on the half-scale points", flush=True)
    paths, blocks = perturbed_netlists(folder, netlist, corner)

    # run the trim decks as loop_dc has them, and perturbed copies
    trim = dc.trim_runs(trim_supply, trim_temperature)
    jobs = [(run, METHOD, "", netlist) for run in trim]
    jobs += [(copy, METHOD, block, paths[block]) for copy, block in zip(copies(trim, "perturbed"), blocks)]
    results = run_all(jobs, folder, header, workers)
    if any(error for *_, error in results[:2]):
        raise MeasureError("a trim run stopped under the chosen settings, so the check has no trim code")
    _, code = dc.solve_trim(*trim, reference)
    print(f"  trim code {code}", flush=True)

    # run the DC points, trim check and power decks, perturbed copies, and the reference method
    at_trim = supply == trim_supply and temperature == trim_temperature
    points = dc.point_runs(code, supply, at_trim, trim_supply, trim_temperature)
    chosen = points + (power.power_runs(supply) if corner == "tt" else [])
    jobs = [(run, METHOD, "", netlist) for run in chosen]
    jobs += [(copy, METHOD, block, paths[block]) for copy, block in zip(copies(chosen, "perturbed"), blocks)]
    if corner in REFERENCE_CORNERS:
        halves = [points[dc.LEVELS.index(-0.5)], points[dc.LEVELS.index(0.5)]]
        jobs += [(copy, REFERENCE_METHOD, "", netlist) for copy in copies(halves, "reltol1e-5")]
    results += run_all(jobs, folder, header, workers)

    # read each run: the averaged output in mV, or the supply power in mW
    def value(run):
        if run.name.startswith("power"):
            return 1000 * power.supply_power(run, supply)
        return 1000 * dc.averaged_output(run)[0]

    values = {run.name: None if error else value(run) for run, *_, error in results}
    report(results, values, corner in REFERENCE_CORNERS)
    return 0


if __name__ == "__main__":
    run_bench("method_check", main)
