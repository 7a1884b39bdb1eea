"""Loop model parameters from the block benches of one corner."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from loop.run import PERIOD
from measure import MeasureError
from measure.trim import REFERENCE_CODE, TRIM_TARGET, trim_code
from model import char_int1, char_loop


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def conditions():
    """The corner's supply, temperature, reference and trim conditions."""
    names = {"vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "vref": "SIGNOFF_VREF",
             "trim_vdd": "SIGNOFF_TRIM_VDD", "trim_temp": "SIGNOFF_TRIM_TEMP"}
    return {key: float(environment(name)) for key, name in names.items()}


def trim_for_model(folder):
    """Trim code that brings RF x CS1 / Ts to the trim target at the trim conditions.

    The chip is trimmed on its loop gain; the model's gain is RF x CS1 / Ts to within its own small
    errors, so RF and CS1 at the reference code give the code without a loop run.
    """
    corner = conditions()
    at_trim = dict(corner, vdd=corner["trim_vdd"], temp=corner["trim_temp"], trim_code=REFERENCE_CODE)
    folder = Path(folder) / "trim"
    folder.mkdir(exist_ok=True)
    passives = char_int1.passives_at(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), at_trim)
    gain = passives["rf_ohm"] * passives["cs1_f"] / PERIOD
    print(f"model trim: RF x CS1 / Ts = {gain:.5f} at code {REFERENCE_CODE}", flush=True)
    return trim_code(gain, REFERENCE_CODE, TRIM_TARGET)


def characterise(folder, code, mismatch=True):
    """Every model parameter at the corner and trim code; without mismatch the two sides are equal."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner = dict(conditions(), trim_code=code)
    folders = [Path(folder) / "int1", Path(folder) / "blocks"]
    for path in folders:
        path.mkdir(exist_ok=True)

    # the first integrator and the rest of the loop side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(char_int1.characterise, folders[0], header, netlist, corner, mismatch)
        rest = pool.submit(char_loop.characterise, folders[1], header, netlist, corner)
        parameters = {**first.result(), **rest.result()}

    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")
    return parameters
