import shutil
from pathlib import Path

import numpy as np
import pytest

from loop.run import codes_for
from measure import MeasureError
from measure.average import charge_corrected
from model.run import ModelRun, read_parameters, simulate_model
from model.stimulus import tone_codes

CASES = Path(__file__).parent / "cases"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is missing")


def ideal():
    return read_parameters(CASES / "model_ideal.txt")


def dc_output(tmp_path, parameters, level, name="dc", clocks=4096, settle=512):
    run = simulate_model([ModelRun(name, codes_for(level, settle + clocks + 1))], tmp_path, parameters, 1.2, 0.9)[0]
    state = run.record["y1_v"]
    average = float(run.record["out_v"][settle:settle + clocks].mean())
    return charge_corrected(average, state[settle], state[settle + clocks], clocks,
                            parameters["ci1_f"] / parameters["cs1_f"])


@needs_icarus
def test_dc_gain_is_rf_cs1_over_ts(tmp_path):
    parameters = ideal()
    assert dc_output(tmp_path, parameters, 0.5) == pytest.approx(0.45, abs=0.45e-3)
    assert dc_output(tmp_path, parameters, -0.5) == pytest.approx(-0.45, abs=0.45e-3)


@needs_icarus
def test_dc_gain_follows_rf(tmp_path):
    parameters = ideal()
    parameters["rf_ohm"] *= 1.1
    assert dc_output(tmp_path, parameters, 0.5) == pytest.approx(0.495, abs=0.5e-3)


@needs_icarus
def test_ota1_offset_reaches_output_through_noise_gain(tmp_path):
    # SP held 1 mV above SN draws 1 mV x (1/RF + 2/(2 RF) + CS1/Ts) more from SP, which HP must
    # supply through RF: a noise gain of 3
    parameters = ideal()
    parameters["ota1_offset_v"] = 1e-3
    assert dc_output(tmp_path, parameters, 0.0) == pytest.approx(3e-3, abs=0.2e-3)
    parameters["ota1_offset_v"] = -1e-3
    assert dc_output(tmp_path, parameters, 0.0, name="dc_negative") == pytest.approx(-3e-3, abs=0.2e-3)


@needs_icarus
def test_cancel_mismatch_passes_through_the_cancel_lag(tmp_path):
    # With the cancel current held at zero by a 1 s lag, a cancel mismatch leaves only the summing
    # node's own current through the unequal cancel resistors, sum_cm x cancel_pn / rcancel, which
    # the loop balances through RF: -8.25 mV at +1/2 for +5%. With a short lag CX's step cancels
    # most of it, whatever RF's lag.
    parameters = ideal()
    matched = dc_output(tmp_path, parameters, 0.5, name="matched")
    expected = -parameters["sum_cm_v"] * 0.05 * parameters["rf_ohm"] / parameters["rcancel_ohm"]
    parameters["cancel_pn"] = 0.05
    assert abs(dc_output(tmp_path, parameters, 0.5, name="fast") - matched) < 0.2 * abs(expected)
    parameters["cancel_delay_s"] = 1.0
    assert dc_output(tmp_path, parameters, 0.5, name="held") - matched == pytest.approx(expected, rel=0.05)
    parameters["cancel_pn"] = -0.05
    assert dc_output(tmp_path, parameters, 0.5, name="held_negative") - matched == pytest.approx(-expected, rel=0.05)


@needs_icarus
def test_missing_parameter_fails(tmp_path):
    parameters = ideal()
    del parameters["int2_gain"]
    with pytest.raises(MeasureError):
        simulate_model([ModelRun("short", [0] * 16)], tmp_path, parameters, 1.2, 0.9)


def test_tone_stream_mean_and_range():
    codes = np.array(tone_codes(4096, 4, 4096, 0.5, offset=0.25))
    assert set(np.unique(codes)) <= {-1, 0, 1}
    assert codes.mean() == pytest.approx(0.25, abs=2e-3)
    fundamental = 2 * np.abs(np.fft.rfft(codes)[4]) / len(codes)
    assert fundamental == pytest.approx(0.5, abs=0.01)
    with pytest.raises(MeasureError):
        tone_codes(4096, 4, 4096, 0.8)
