"""Loop model runs in Icarus Verilog."""

import subprocess
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from loop.run import PERIOD, RECEIVER_HENRY, RECEIVER_OHM
from measure import MeasureError
from measure.spectrum import read_columns

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "demure_loop.sv", ROOT / "model" / "loop_tb.sv"]
COLUMNS = ["code", "q", "y1_v", "y2_v", "out_v"]

# parameters that the block benches of a corner supply
MEASURED = ["cs1_f", "ci1_f", "rf_ohm", "rcancel_ohm", "rvss_ohm", "sum_cm_v", "rf_delay_s", "cancel_delay_s",
            "ota1_gain", "ota1_ugb_hz", "ota1_offset_v", "noise_white_v2hz", "noise_flicker_v2", "ktc_v2",
            "int2_gain", "int2_keep", "vq_y1_pos_v", "vq_y1_neg_v", "vq_y2_pos_v", "vq_y2_neg_v",
            "decision_s", "dead_s", "rp_ohm", "rn_ohm", "diode_v"]
MISMATCH = ["rf_pn", "cancel_pn", "cs1_pn"]


def read_parameters(path):
    """Every loop model parameter from a file of 'name value' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError(line)
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a name and a number: {line!r}") from None
    missing = [name for name in MEASURED + MISMATCH if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


@dataclass
class ModelRun:
    name: str
    codes: list
    noise: bool = False
    seed: int = 1
    ripple_v: float = 0.0
    ripple_hz: float = 217.0
    matched: bool = False
    record: dict = field(default_factory=dict)


def compile_model(folder):
    """Build the model once into the run folder."""
    target = Path(folder) / "demure_loop.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog could not build the model: {done.stderr.strip()}")
    return target


def plusargs(parameters, supply, reference, run):
    """Every model parameter as a plusarg; a missing block figure fails here, not in the model."""
    missing = [name for name in MEASURED + MISMATCH if name not in parameters]
    if missing:
        raise MeasureError(f"the characterisation gave no {', '.join(missing)}")
    values = {name: parameters[name] for name in MEASURED + MISMATCH}
    if run.matched:
        values.update({name: 0.0 for name in MISMATCH})
    values.update(period_s=PERIOD, vref_v=reference, vdd_v=supply, pvdd_v=supply, rload_ohm=RECEIVER_OHM,
                  lload_h=RECEIVER_HENRY, ripple_v=run.ripple_v, ripple_hz=run.ripple_hz, seed=run.seed,
                  noise=1 if run.noise else 0)
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value}")
    return [f"+{name}={value:.10g}" for name, value in values.items()]


def run_one(binary, folder, run, parameters, supply, reference):
    folder = Path(folder)
    codes = folder / f"{run.name}_codes.txt"
    record = folder / f"{run.name}_record.txt"
    codes.write_text("\n".join(str(code) for code in run.codes) + "\n")
    started = clock.time()
    print(f"  model {run.name}: {len(run.codes)} clocks", flush=True)
    command = ["vvp", "-n", str(binary), *plusargs(parameters, supply, reference, run),
               f"+codes={codes.name}", f"+record={record.name}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{run.name}_model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasureError(f"the model run {run.name} failed; see {run.name}_model.log")
    run.record = read_columns(record, COLUMNS)
    if len(run.record["out_v"]) != len(run.codes):
        raise MeasureError(f"the model run {run.name} recorded {len(run.record['out_v'])} of {len(run.codes)} clocks")
    print(f"  model {run.name}: done in {clock.time() - started:.0f} s", flush=True)
    return run


def simulate_model(runs, folder, parameters, supply, reference, workers=3):
    """Run the model on each stream, at most `workers` at once."""
    binary = compile_model(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: run_one(binary, folder, run, parameters, supply, reference), runs))
