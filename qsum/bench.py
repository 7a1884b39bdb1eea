"""Self-checking qsum bench on the loop model, in Icarus Verilog."""

import os
import re
import tempfile
from pathlib import Path

from loop.run import run_bench
from measure import MeasureError
from model.run import ModelRun, plusargs, read_parameters
from qsum import run_logged

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "demure_loop.sv", ROOT / "rtl" / "qsum.sv", ROOT / "benches" / "qsum_tb.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.txt"
SUPPLY = 1.2
REFERENCE = 0.9
FIGURES = ("checks", "failures")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def bench_figures(text):
    """checks and failures, each printed once as a whole number by the testbench."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match[1] in found:
            raise MeasureError(f"the testbench printed {match[1]} twice")
        found[match[1]] = int(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"the testbench printed no {' or '.join(missing)}")
    if found["checks"] <= 0 or not 0 <= found["failures"] <= found["checks"]:
        raise MeasureError(f"{found['failures']} failures of {found['checks']} checks")
    return {name: found[name] for name in FIGURES}


def simulate(folder, parameters):
    """Build and run the testbench; its whole output."""
    binary = folder / "qsum_bench.vvp"
    run_logged(["iverilog", "-g2012", "-s", "qsum_tb", "-o", str(binary), *map(str, SOURCES)], folder, "iverilog.log")
    arguments = plusargs(parameters, SUPPLY, REFERENCE, ModelRun("qsum", [], noise=True, seed=1))
    output = run_logged(["vvp", "-n", str(binary), *arguments], folder, "qsum_bench.log")
    if "FATAL" in output:
        raise MeasureError(f"the bench stopped; see {folder / 'qsum_bench.log'}")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="qsum_bench_"))
    print(f"qsum_bench: loop model at tt from {PARAMETERS.name}, in {folder}", flush=True)
    output = simulate(folder, read_parameters(PARAMETERS))
    for line in output.splitlines():
        if line.startswith("qsum_tb:"):
            print(line)
    figures = bench_figures(output)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    run_bench("qsum_bench", main)
