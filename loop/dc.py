"""Trim, then DC tracking of the whole circuit at one corner."""

import fcntl
import hashlib
import json
import os
import re
import subprocess
import tomllib
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loop.run import FULL_SCALE, METHOD, PARENTS, PERIOD, ROOT, Run, codes_for, deck, edge_time, run_bench, simulate
from measure import MeasureError
from measure.average import charge_corrected, sliding_corrected, sliding_windows, window_average
from measure.common_mode import band_edges, range_margin, span_extremes
from measure.trim import REFERENCE_CODE, TRIM_TARGET, balance_gain, tracking_error, trim_code
from model.char_int1 import BIAS_DEVICES, Runner, design_sum_level
from model.characterise import characterise
from model.run import ModelRun, simulate_model

SETTLE = 8
WINDOW = 16
STARTS = 8
CLOCKS = SETTLE + STARTS + WINDOW
INTEGRATOR_RATIO = 8.0
LEVELS = [-0.5, 0.0, 0.5]
TRIM_LEVEL = 0.5
RF_CODES = [0, 5, 54, 119, 127]
SAMPLE_BEFORE_EDGE = 2e-9
MODEL_SETTLE = 512
MODEL_WINDOW = 8192
CM_SWEEP_LOW = -0.4
CM_SWEEP_STEP = 0.01


def window_starts():
    return [edge_time(SETTLE + index) - SAMPLE_BEFORE_EDGE for index in range(STARTS)]


def window_span():
    """From the first window's start to the last window's end."""
    starts = window_starts()
    return starts[0], starts[-1] + WINDOW * PERIOD


def output_and_state(run):
    data = run.data
    return data["time"], data["v(hp)"] - data["v(hn)"], data["v(x1.y1p)"] - data["v(x1.y1n)"]


def summing_common(run):
    data = run.data
    return data["time"], (data["v(x1.xint1.xcore.sp)"] + data["v(x1.xint1.xcore.sn)"]) / 2


def averaged_output(run):
    """Charge-corrected output averaged over sliding windows, and the summing nodes' common mode."""
    corrected, _ = sliding_corrected(*output_and_state(run), window_starts(), WINDOW, PERIOD, INTEGRATOR_RATIO)
    common = window_average(*summing_common(run), *window_span())
    return corrected, common


def common_peaks(runs):
    """Highest and lowest common mode of the summing nodes over the windows' span of every run."""
    extremes = [span_extremes(*summing_common(run), *window_span()) for run in runs]
    return max(high for high, _ in extremes), min(low for _, low in extremes)


def trim_window(run, level):
    """Level, mean plain average and mean change of y1 over the sliding windows, for the gain solve."""
    averages, changes = sliding_windows(*output_and_state(run), window_starts(), WINDOW, PERIOD)
    return level, float(np.mean(averages)), float(np.mean(changes))


def trim_runs(trim_supply, trim_temperature):
    """The two runs at the reference code, at the trim conditions."""
    return [Run("trim_high", codes_for(TRIM_LEVEL, CLOCKS), REFERENCE_CODE, trim_supply, trim_temperature),
            Run("trim_low", codes_for(-TRIM_LEVEL, CLOCKS), REFERENCE_CODE, trim_supply, trim_temperature)]


def solve_trim(high, low, reference):
    """Loop gain at the reference code and the trim code that brings it to the trim target."""
    measured = balance_gain(trim_window(high, TRIM_LEVEL), trim_window(low, -TRIM_LEVEL), reference, INTEGRATOR_RATIO, WINDOW)
    return measured, trim_code(measured, REFERENCE_CODE, TRIM_TARGET)


def point_runs(code, supply, at_trim, trim_supply, trim_temperature):
    """DC points at the corner, and the trim check where the corner is away from the trim conditions."""
    runs = [Run(f"dc_{index}", codes_for(level, CLOCKS), code, supply) for index, level in enumerate(LEVELS)]
    if not at_trim:
        runs.append(Run("trim_check", codes_for(TRIM_LEVEL, CLOCKS), code, trim_supply, trim_temperature))
    return runs


def model_outputs(folder, supply, reference, parameters):
    """Charge-corrected averages of the model's output at each DC level, without noise or mismatch."""
    runs = [ModelRun(f"model_dc_{index}", codes_for(level, MODEL_SETTLE + MODEL_WINDOW + 1)) for index, level in enumerate(LEVELS)]
    done = simulate_model(runs, folder, parameters, supply, reference)
    outputs = []
    for run in done:
        output = run.record["out_v"][MODEL_SETTLE:MODEL_SETTLE + MODEL_WINDOW]
        state = run.record["y1_v"]
        outputs.append(charge_corrected(float(output.mean()), state[MODEL_SETTLE], state[MODEL_SETTLE + MODEL_WINDOW],
                                        MODEL_WINDOW, parameters["ci1_f"] / parameters["cs1_f"]))
    return outputs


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


def trim_key(header, netlist, trim_supply, trim_temperature, reference):
    """What the trim depends on: the header's model lines, the netlists, the trim decks and VREF.

    The corner's temperature line is left out, because the trim runs set their own.
    """
    lines = [line.strip() for line in Path(header).read_text().splitlines()
             if line.strip() and not line.startswith("*") and not line.strip().lower().startswith(".temp")]
    files = [Path(netlist)] + [ROOT / "cells" / f"{parent}.spice" for parent in PARENTS]
    lines += [hashlib.sha256(path.read_bytes()).hexdigest() for path in files]
    lines += [deck(run, "HEADER", "NETLIST", METHOD) for run in trim_runs(trim_supply, trim_temperature)]
    lines.append(repr(reference))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


@contextmanager
def held(path):
    """An exclusive lock on path, released when the block ends or the process dies."""
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def read_record(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path} cannot be read ({error})") from None


def gain_floor():
    """ota1's open-loop gain limit in dB, from the specification's ota1_gain row."""
    with open(ROOT / "signoff" / "demure_bridge.limits.toml", "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == "ota1_gain":
            return float(row["min"])
    raise MeasureError("the specification has no ota1_gain row")


def ota1_cm_range(folder, header, netlist, temperature, supply, floor, inside):
    """ota1's input common-mode band around the level inside where its open-loop DC gain is at least floor."""
    count = int(round((supply - CM_SWEEP_LOW) / CM_SWEEP_STEP)) + 1
    levels = [round(CM_SWEEP_LOW + index * CM_SWEEP_STEP, 6) for index in range(count)]
    lines = [f"* ota1 input common mode at {temperature:g} C", f".include {header}", f".temp {temperature:g}",
             f".include {netlist}", ".options num_threads=1", "",
             "* bias devices and VCM divider of ota1_ac",
             f"VSUPPLY vdd 0 {supply:g}",
             *BIAS_DEVICES, "",
             "* input common mode, with a servo that nulls the differential output",
             "* Its 1e6 s time constant closes it at DC and leaves it open at 1 Hz.",
             "VIC ic 0 0",
             "BERR err 0 v = v(outp) - v(outn)",
             "RERR err errf 1meg",
             "CERR errf 0 1",
             "EINP inp_s ic errf 0 -5",
             "EINN inn_s ic errf 0 5",
             "VAP inp inp_s dc 0 ac 0.5",
             "VAN inn inn_s dc 0 ac 0.5 180", "",
             "* ota1 with its own common-mode loop closed",
             "* The outputs are left unloaded, because their loads in ota1_ac are capacitors only.",
             "XOTA inp inn outp outn ib1 vcm vdd 0 cmo cmo ota1", "",
             ".control",
             f"foreach level {' '.join(f'{level:g}' for level in levels)}",
             "  alter vic dc = $level",
             # a failed step must leave no vectors behind for the next echo to print
             "  destroy all",
             "  ac lin 1 1 1",
             "  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
             "  echo cm_gain $level $&gain",
             "end",
             "quit", ".endc", ".end"]
    name = f"ota1_cm_{temperature:g}c"
    points = re.findall(r"(?m)^cm_gain (\S+) (\S+)\s*$", Runner(folder).run(name, "\n".join(lines) + "\n"))
    if len(points) != len(levels):
        raise MeasureError(f"ota1 common-mode sweep printed {len(points)} of {len(levels)} points; see {name}.log")
    try:
        swept = np.array([[float(level), float(gain)] for level, gain in points])
    except ValueError as error:
        raise MeasureError(f"ota1 common-mode sweep printed a garbled value ({error}); see {name}.log") from None
    if not np.allclose(swept[:, 0], levels, rtol=0, atol=1e-9):
        raise MeasureError(f"ota1 common-mode sweep printed levels out of step; see {name}.log")
    return band_edges(swept[:, 0], swept[:, 1], floor, inside)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    trim_supply = float(os.environ["SIGNOFF_TRIM_VDD"])
    trim_temperature = float(os.environ["SIGNOFF_TRIM_TEMP"])
    reference = float(os.environ["SIGNOFF_VREF"])

    # tabulate rf_array at the trim conditions and hot
    print(f"loop_dc at {os.environ.get('SIGNOFF_CORNER')}: rf_array table", flush=True)
    for table_temperature, volts in ((trim_temperature, trim_supply), (85.0, supply)):
        table = rf_table(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], table_temperature, volts)
        for code, kohm in table.items():
            print(f"rf_code{code}_{table_temperature:g}c_kohm = {kohm:.4f}")

    # solve the loop gain at the reference code from the charge balance of two runs
    # sweep ota1's input common mode on a free core while they run
    # ota1's gain can dip and recover near the top of its range, so the band is the one that holds
    # the summing nodes' level set by RF, the cancel network and the VSS pair
    # Corners that differ only in temperature and VDD (ss_hot and ss_cold) run the same trim decks,
    # so within one sign-off run the first corner to take the lock runs them and records the code,
    # and holds a second lock until its trim check is recorded; the others read both records.
    corner = os.environ.get("SIGNOFF_CORNER", "")
    key = trim_key(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], trim_supply, trim_temperature, reference)
    shared = folder.parent
    trim_record, check_record = shared / f"trim_{key}.json", shared / f"trim_check_{key}.json"
    check_lock = open(shared / f"trim_check_{key}.lock", "a")
    at_trim = supply == trim_supply and temperature == trim_temperature
    print("trim: two runs at the reference code, and ota1's input common-mode range", flush=True)
    summing_level = design_sum_level(supply, reference)
    every = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        band = pool.submit(ota1_cm_range, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           temperature, supply, gain_floor(), summing_level)
        with held(shared / f"trim_{key}.lock"):
            first = not trim_record.exists()
            if first:
                fcntl.flock(check_lock, fcntl.LOCK_EX)
                high, low = simulate(trim_runs(trim_supply, trim_temperature), folder)
                every += [high, low]
                measured, code = solve_trim(high, low, reference)
                trim_record.write_text(json.dumps({"corner": corner, "gain": measured, "code": code}))
            else:
                record = read_record(trim_record)
                measured, code = float(record["gain"]), int(record["code"])
                print(f"trim: the trim runs are those of {record['corner']}, with the same models and trim conditions")
        cm_low, cm_high = band.result()
    print(f"trim_gain_ref = {measured:.5f}")
    print(f"trim_code = {code}")
    print(f"ota1_cm_low_mv = {1000 * cm_low:.1f}")
    print(f"ota1_cm_high_mv = {1000 * cm_high:.1f}")

    # run the DC points, and the trim check where the corner is away from the trim conditions
    # characterise the blocks for the model while the DC points run
    run_check = first and not at_trim
    print("DC points at the corner, at the trim code" + (", and the trim check" if run_check else "")
          + ", and the model's block characterisation", flush=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(characterise, folder, code, mismatch=False)
        done = simulate(point_runs(code, supply, not run_check, trim_supply, trim_temperature), folder)
        parameters = blocks.result()
    every += done
    points = done[:len(LEVELS)]

    # the trim check is judged against the target, which sits below 1 by half of RF's drift
    expected = TRIM_TARGET * TRIM_LEVEL * FULL_SCALE
    if at_trim or run_check:
        check = points[LEVELS.index(TRIM_LEVEL)] if at_trim else done[-1]
        check_error = 100 * (averaged_output(check)[0] - expected) / FULL_SCALE
        if first:
            check_record.write_text(json.dumps({"corner": corner, "error": check_error}))
            fcntl.flock(check_lock, fcntl.LOCK_UN)
    else:
        fcntl.flock(check_lock, fcntl.LOCK_EX)
        record = read_record(check_record)
        check_error = float(record["error"])
        print(f"trim: the trim check is that of {record['corner']}")
    check_lock.close()
    print(f"trim_check_err_pct = {check_error:.4f}")

    judged = []
    for level, run in zip(LEVELS, points):
        output, common = averaged_output(run)
        tag = {-0.5: "minus_half", 0.0: "zero", 0.5: "plus_half"}[level]
        print(f"out_{tag}_mv = {1000 * output:.3f}")
        print(f"sum_cm_{tag}_mv = {1000 * common:.2f}")
        judged.append((level, level * FULL_SCALE, output))
    error, _ = tracking_error(judged, FULL_SCALE)
    print(f"track_err_pct = {error:.4f}")

    # peaks of the summing nodes' common mode against ota1's range
    peak_high, peak_low = common_peaks(points)
    print(f"sum_cm_peak_high_mv = {1000 * peak_high:.2f}")
    print(f"sum_cm_peak_low_mv = {1000 * peak_low:.2f}")
    print(f"sum_cm_margin_mv = {1000 * range_margin(cm_low, cm_high, peak_low, peak_high):.1f}")

    # the model at the same inputs and trim code, against the transistors
    print("model at the same inputs and trim code", flush=True)
    modelled = model_outputs(folder, supply, reference, parameters)
    for (level, _, output), model in zip(judged, modelled):
        tag = {-0.5: "minus_half", 0.0: "zero", 0.5: "plus_half"}[level]
        print(f"model_out_{tag}_mv = {1000 * model:.3f}")
    difference = max(abs(model - output) for (_, _, output), model in zip(judged, modelled))
    print(f"model_err_pct = {100 * difference / FULL_SCALE:.4f}")

    print(f"cpu_s_per_clock = {max(run.cpu_seconds for run in every) / CLOCKS:.3f}")
    return 0


if __name__ == "__main__":
    run_bench("loop_dc", main)
