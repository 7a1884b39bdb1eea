import numpy as np
import pytest

from measure import track_budget, trim
from measure.trim import TRIM_TARGET, rf_ratio

RF = 150e3
TRIM_CODE = 50


def network(vsup, conductance, offset=0.0, cancel_p=1.0):
    vsum = (vsup / 2 + 0.45) / 3
    values = {"vsup": vsup, "vsum": vsum, "vref": 0.9, "offset": offset}
    for side, cancel in (("p", cancel_p), ("n", 1.0)):
        values[f"f{side}_hi"] = conductance * (vsup - vsum)
        values[f"f{side}_lo"] = -conductance * vsum
        values[f"c{side}_hi"] = cancel * conductance / 2 * (vsup - vsum)
        values[f"c{side}_lo"] = -conductance / 2 * vsum
        values[f"g{side}"] = -conductance / 2 * vsum
    return values


def write(folder, name, values):
    names = list(values)
    header = "v-sweep " + " ".join(names)
    rows = [[0.0] + [values[key] for key in names], [1.0] + [values[key] for key in names]]
    np.savetxt(folder / name, rows, header=header, comments=" ")


def write_case(folder, drift_hot=0.0, drift_cold=0.0, offset=0.0, cancel_p=1.0):
    # CS1 chosen so that the trim lands exactly on TRIM_CODE
    target = TRIM_TARGET
    gain_at_reference = target * rf_ratio(64) / rf_ratio(TRIM_CODE)
    half = gain_at_reference / RF / track_budget.CLOCK / 2
    caps = {"cpa": half, "cpb": half, "cna": half, "cnb": half}
    write(folder, "budget_trim.txt", network(1.2, 1 / RF))
    write(folder, "budget_trim_cs1.txt", caps)
    write(folder, "budget_corner.txt", network(1.08, 1 / (RF * (1 + drift_hot)), offset, cancel_p))
    write(folder, "budget_corner_cs1.txt", caps)
    for temperature, drift in ((0, drift_cold), (27, 0.0), (85, drift_hot)):
        write(folder, f"budget_rf_{temperature}c.txt", {"rf_p": RF * (1 + drift), "rf_n": RF * (1 + drift)})
    return target


def run(folder):
    names = track_budget.NETWORK
    return track_budget.budget(
        track_budget.read_row(folder / "budget_trim.txt", names),
        track_budget.read_row(folder / "budget_trim_cs1.txt", track_budget.CS1),
        track_budget.read_row(folder / "budget_corner.txt", names),
        track_budget.read_row(folder / "budget_corner_cs1.txt", track_budget.CS1))


def test_ideal_network_tracks_at_target(tmp_path):
    print("checking that matched networks with no offset and no drift track at the trim target")
    write_case(tmp_path)
    error, parts = run(tmp_path)
    assert parts["code"] == TRIM_CODE
    assert error == pytest.approx(100 * 0.5 * (1 - TRIM_TARGET), rel=1e-4)
    assert parts["outputs_mv"] == pytest.approx([-450.0 * TRIM_TARGET, 0.0, 450.0 * TRIM_TARGET], abs=1e-4)


def test_trim_target_centres_drift():
    print("checking that the trim target leaves equal gain errors at 0 C and 85 C")
    hot = TRIM_TARGET * (1 + trim.RF_DRIFT_HOT) - 1
    cold = TRIM_TARGET * (1 + trim.RF_DRIFT_COLD) - 1
    assert hot == pytest.approx(-cold, abs=1e-9)
    assert hot == pytest.approx(0.0076, abs=2e-4)


def test_drift_after_centred_trim(tmp_path):
    print("checking RF's drift to 85 C against the centred trim target")
    write_case(tmp_path, drift_hot=0.0110, drift_cold=-0.0042)
    error, parts = run(tmp_path)
    expected = 100 * 0.5 * (TRIM_TARGET * 1.0110 - 1)
    assert expected == pytest.approx(0.38, abs=0.01)
    assert error == pytest.approx(expected, rel=1e-4)


def test_drifts_from_rf_runs():
    print("checking RF's drift from its runs at 0 C, 27 C and 85 C")
    hot, cold = track_budget.drifts({"rf_p": 99.0, "rf_n": 99.0}, {"rf_p": 100.0, "rf_n": 100.0},
                                    {"rf_p": 101.0, "rf_n": 101.2})
    assert hot == pytest.approx(0.011)
    assert cold == pytest.approx(-0.01)


def test_offset_reaches_output_three_times_with_its_sign(tmp_path):
    print("checking that 1 mV at ota1's inputs moves the output by -3 mV")
    write_case(tmp_path, offset=1e-3)
    error, parts = run(tmp_path)
    gain = TRIM_TARGET
    offset = 1000 * 1e-3 * (2 + gain)
    assert parts["outputs_mv"] == pytest.approx([-450.0 * gain - offset, -offset, 450.0 * gain - offset], abs=0.01)
    assert error == pytest.approx(100 * (450 * (1 - gain) + offset) / 900, rel=1e-3)


@pytest.mark.parametrize("offset, level", [(1e-3, -0.5), (-1e-3, 0.5)])
def test_worst_input_in_both_orders(tmp_path, offset, level):
    print(f"checking that offset {offset * 1000:+.0f} mV and the drift add worst at {level:+g}")
    write_case(tmp_path, drift_hot=0.0110, drift_cold=-0.0042, offset=offset)
    error, parts = run(tmp_path)
    # the noise gain 2 + RF x CS1 / Ts follows RF's drift
    gain = TRIM_TARGET * 1.0110
    assert parts["worst_level"] == level
    assert error == pytest.approx(100 * (450 * (gain - 1) + (2 + gain)) / 900, rel=1e-4)


def test_weak_cancel_pulls_output_up(tmp_path):
    print("checking a P cancel pair 1% weaker at CX high against first order")
    write_case(tmp_path, cancel_p=0.99)
    _, parts = run(tmp_path)
    vsum = (1.08 / 2 + 0.45) / 3
    assert parts["outputs_mv"][1] == pytest.approx(1000 * 0.01 * 0.5 * (1.08 - vsum), rel=0.05)


def test_missing_file_fails(tmp_path, capsys):
    print("checking that a missing run fails")
    write_case(tmp_path)
    (tmp_path / "budget_corner_cs1.txt").unlink()
    assert track_budget.main(["--dir", str(tmp_path)]) != 0
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    print("checking that a garbled run fails")
    write_case(tmp_path)
    (tmp_path / "budget_trim.txt").write_text(" v-sweep vsup vsum\n 0 oops 1\n")
    assert track_budget.main(["--dir", str(tmp_path)]) != 0
    assert "budget_trim.txt" in capsys.readouterr().err


def test_dead_resistor_fails(tmp_path):
    print("checking that an open RF fails")
    write_case(tmp_path)
    values = network(1.08, 1 / RF)
    values["fn_hi"] = 0.0
    write(tmp_path, "budget_corner.txt", values)
    with pytest.raises(track_budget.MeasureError, match="not positive"):
        run(tmp_path)


def test_offset_beyond_reach_fails(tmp_path):
    print("checking that an offset no bridge density can balance fails")
    write_case(tmp_path, offset=0.5)
    with pytest.raises(track_budget.MeasureError, match="no bridge density"):
        run(tmp_path)


def test_main_prints_figure(tmp_path, capsys):
    print("checking the printed figure")
    write_case(tmp_path, offset=1e-3)
    assert track_budget.main(["--dir", str(tmp_path)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    gain = TRIM_TARGET
    error = 100 * (450 * (1 - gain) + 1e-3 * 1000 * (2 + gain)) / 900
    assert figures[0] == f"track_budget_pct = {error:.4f}"
    assert figures[1:] == ["ota1_offset_mv = 1.0000", "rf_drift_hot_pct = 0.0000", "rf_drift_cold_pct = 0.0000"]
