"""Tests of the test logic's bench, reset and flow readers"""

import re
from pathlib import Path

import pytest

from measure import MeasureError
from model.run import MEASURED, MISMATCH, read_parameters
from qsum import bench, flow, params, reset

CASES = Path(__file__).parent / "cases"

REPORT = """read_db
worst slack max 67.4439
worst slack min 0.1018
"""


def test_slacks_read_setup_and_hold():
    assert flow.worst_slacks(REPORT) == (67.4439, 0.1018)
    assert flow.worst_slacks("worst slack min -0.25\nworst slack max 3.5\n") == (3.5, -0.25)


def test_slacks_missing_or_garbled_fail():
    with pytest.raises(MeasureError):
        flow.worst_slacks("worst slack max 67.4439\n")
    with pytest.raises(MeasureError):
        flow.worst_slacks("worst slack max 67.4\nworst slack min INF\n")
    with pytest.raises(MeasureError):
        flow.worst_slacks("worst slack max 1.0\nworst slack min 0.5\nworst slack max 2.0\n")
    with pytest.raises(MeasureError):
        flow.worst_slacks("")


def test_worst_corner_in_both_orders():
    assert flow.worst_of({"slow": (5.0, 0.3), "fast": (7.0, 0.1)}) == ((5.0, "slow"), (0.1, "fast"))
    assert flow.worst_of({"slow": (7.0, 0.1), "fast": (5.0, 0.3)}) == ((5.0, "fast"), (0.1, "slow"))
    assert flow.worst_of({"slow": (-2.0, 0.2), "fast": (1.0, -0.05)}) == ((-2.0, "slow"), (-0.05, "fast"))


def test_worst_corner_needs_both():
    with pytest.raises(MeasureError):
        flow.worst_of({"slow": (5.0, 0.3)})


def test_route_violations_add_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow.route_violations(metrics) == 5
    assert flow.route_violations(dict(metrics, detailedroute__route__drc_errors=0)) == 2
    with pytest.raises(MeasureError):
        flow.route_violations({"detailedroute__route__drc_errors": 0})
    with pytest.raises(MeasureError):
        flow.route_violations(dict(metrics, detailedroute__route__drc_errors="N/A"))


def test_derate_must_be_five_percent_each_way():
    good = "create_clock -name clk -period 156.25\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.derate(good) == {"early": 0.95, "late": 1.05}
    with pytest.raises(MeasureError):
        flow.derate(good.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500"))
    with pytest.raises(MeasureError):
        flow.derate("set_timing_derate -late 1.0500\n")
    with pytest.raises(MeasureError):
        flow.derate("set_timing_derate -early 0.9\nset_timing_derate -late 1.1\n")


def test_bench_figures():
    text = "qsum_tb: window zero from edge 8479: expected -10, read -10\nchecks = 55\nfailures = 2\n"
    assert bench.bench_figures(text) == {"checks": 55, "failures": 2}


def test_bench_figures_missing_or_repeated_fail():
    with pytest.raises(MeasureError):
        bench.bench_figures("checks = 55\n")
    with pytest.raises(MeasureError):
        bench.bench_figures("checks = 55\nfailures = 0\nfailures = 0\n")
    with pytest.raises(MeasureError):
        bench.bench_figures("checks = 0\nfailures = 0\n")
    with pytest.raises(MeasureError):
        bench.bench_figures("checks = 5\nfailures = 6\n")


def test_reset_count_read_once():
    assert reset.unknown_outputs("qsum_reset_tb: 63 samples\nunknown_outputs = 2\n") == 2
    with pytest.raises(MeasureError):
        reset.unknown_outputs("qsum_reset_tb: 63 samples\n")
    with pytest.raises(MeasureError):
        reset.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 1\n")


def test_parameters_of_the_bench_are_complete():
    values = read_parameters(CASES / "model_tt.txt")
    assert set(values) == set(MEASURED + MISMATCH)
    assert values["cs1_f"] == pytest.approx(1e-12, rel=0.05)


def test_parameters_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_parameters(tmp_path / "none.txt")
    text = (CASES / "model_tt.txt").read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(re.sub(r"(?m)^rf_ohm (\d+)", r"rf_ohm \1 1", text, count=1))
    assert garbled.read_text() != text
    with pytest.raises(MeasureError):
        read_parameters(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("int2_gain")))
    with pytest.raises(MeasureError):
        read_parameters(short)


def test_parameters_from_a_model_audio_log(tmp_path):
    names = MEASURED + MISMATCH
    log = tmp_path / "command.log"
    log.write_text("trim_code = 51\n" + "".join(f"model_{name} = {index + 0.5}\n" for index, name in enumerate(names))
                   + "model_noise_inband_v = 2e-5\n")
    values = params.from_log(log)
    assert values == {name: index + 0.5 for index, name in enumerate(names)}
    log.write_text("".join(f"model_{name} = 1\n" for name in names[1:]))
    with pytest.raises(MeasureError):
        params.from_log(log)
