import numpy as np
import pytest

from measure import loopgain


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def analytic_margin(gain, pole1, pole2):
    # solve |T| = 1 on a fine grid, then read the phase there
    frequency = np.logspace(3, 11, 200001)
    magnitude = np.abs(two_pole(frequency, gain, pole1, pole2))
    k = np.argmin(np.abs(np.log(magnitude)))
    crossing = frequency[k]
    margin = 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    return crossing, margin


def write_case(folder, case, loop, common, open_loop, frequency, load_ratio=0.3):
    # split each loop gain into voltage and current injection ratios
    # with a forward gain A and a loading ratio r: T = A / (1 + r)
    def split(gain):
        forward = gain * (1 + load_ratio)
        return forward + load_ratio, (1 + forward) / load_ratio

    dm_v, dm_i = split(loop)
    cm_v, cm_i = split(common)
    columns = {"dmv": (("a_dm", dm_v), ("gol", open_loop)), "dmi": (("b_dm", dm_i),),
               "cmv": (("a_cm", cm_v),), "cmi": (("b_cm", cm_i),)}
    for part, vectors in columns.items():
        header = "frequency " + " ".join(f"{name} {name}" for name, _ in vectors)
        data = [frequency]
        for _, vector in vectors:
            data += [vector.real, vector.imag]
        np.savetxt(folder / f"loop_{case}_{part}.txt", np.column_stack(data),
                   header=header, comments=" ")


FREQUENCY = np.logspace(2, 10, 801)


def test_combine_recovers_loop_gain():
    print("checking voltage and current injection against a known loaded loop")
    loop = two_pole(FREQUENCY, 1000, 1e5, 5e7)
    forward = loop * 1.5
    tv = forward + 0.5
    ti = (1 + forward) / 0.5
    assert np.allclose(loopgain.combine(tv, ti), loop)


def test_two_pole_margin(tmp_path):
    print("checking crossing and margin of a two-pole loop")
    crossing, margin = analytic_margin(1000, 1e5, 5e7)
    loop = two_pole(FREQUENCY, 1000, 1e5, 5e7)
    common = two_pole(FREQUENCY, 30, 1e6, 2e7)
    write_case(tmp_path, "p2", loop, common, np.full(FREQUENCY.size, 800 + 0j), FREQUENCY)
    result = loopgain.measure_case(str(tmp_path), "p2")
    assert result["ugb_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert 30 < margin < 60
    assert result["gain_db"] == pytest.approx(20 * np.log10(800), abs=0.01)
    cm_crossing, cm_margin = analytic_margin(30, 1e6, 2e7)
    assert result["cm_pm_deg"] == pytest.approx(cm_margin, abs=0.5)


def test_swapped_sign_fails(tmp_path):
    print("checking that a loop with its sign swapped fails")
    loop = -two_pole(FREQUENCY, 1000, 1e5, 5e7)
    common = two_pole(FREQUENCY, 30, 1e6, 2e7)
    write_case(tmp_path, "p1", loop, common, np.full(FREQUENCY.size, 800 + 0j), FREQUENCY)
    with pytest.raises(loopgain.MeasureError, match="regenerative"):
        loopgain.measure_case(str(tmp_path), "p1")


def test_integrator_loop_rising_from_zero(tmp_path):
    print("checking a loop that rises from zero at DC, as CI1 makes it")
    s = 2j * np.pi * FREQUENCY
    loop = two_pole(FREQUENCY, 1000, 1e5, 5e7) * (s / (2 * np.pi * 2e3)) / (1 + s / (2 * np.pi * 2e3))
    common = two_pole(FREQUENCY, 30, 1e6, 2e7)
    write_case(tmp_path, "p2", loop, common, np.full(FREQUENCY.size, 800 + 0j), FREQUENCY)
    crossing, margin = analytic_margin(1000, 1e5, 5e7)
    result = loopgain.measure_case(str(tmp_path), "p2")
    assert result["ugb_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("order", [("p1_0", "p2_250"), ("p2_250", "p1_0")])
def test_worst_of_two_cases(tmp_path, order):
    print(f"checking the worst case with cases in the order {order}")
    weak = two_pole(FREQUENCY, 300, 1e5, 2e7)
    strong = two_pole(FREQUENCY, 3000, 1e5, 8e7)
    common_weak = two_pole(FREQUENCY, 30, 1e6, 1e7)
    common_strong = two_pole(FREQUENCY, 30, 1e6, 5e7)
    write_case(tmp_path, "p1_0", weak, common_strong, np.full(FREQUENCY.size, 300 + 0j), FREQUENCY)
    write_case(tmp_path, "p2_250", strong, common_weak, np.full(FREQUENCY.size, 3000 + 0j), FREQUENCY)
    results = [(case, loopgain.measure_case(str(tmp_path), case)) for case in order]
    worst = loopgain.worst(results)
    weak_crossing, weak_margin = analytic_margin(300, 1e5, 2e7)
    strong_crossing, strong_margin = analytic_margin(3000, 1e5, 8e7)
    assert worst["gain_db"] == (pytest.approx(20 * np.log10(300), abs=0.01), "p1_0")
    assert worst["ugb_mhz"][0] == pytest.approx(min(weak_crossing, strong_crossing) / 1e6, rel=0.01)
    assert worst["pm_deg"][0] == pytest.approx(min(weak_margin, strong_margin), abs=0.5)
    assert worst["cm_pm_deg"] == (pytest.approx(analytic_margin(30, 1e6, 1e7)[1], abs=0.5), "p2_250")


def test_default_cases_cover_every_offset():
    print("checking that the default cases hold both phases at every output offset")
    assert len(loopgain.CASES) == 10
    assert {"p1_0", "p2_0", "p1_250", "p2_-250", "p1_-150", "p2_150"} <= set(loopgain.CASES)


def test_no_cases_fail():
    print("checking that an empty list of cases fails")
    with pytest.raises(loopgain.MeasureError):
        loopgain.worst([])


def test_missing_file_fails(tmp_path, capsys):
    print("checking that a missing run fails")
    assert loopgain.main(["p1", "--dir", str(tmp_path)]) != 0
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    print("checking that a garbled run fails")
    loop = two_pole(FREQUENCY, 1000, 1e5, 5e7)
    write_case(tmp_path, "p1", loop, loop, loop, FREQUENCY)
    (tmp_path / "loop_p1_dmi.txt").write_text("frequency b_dm b_dm\n1e3 nan 0\n2e3 oops 1\n")
    assert loopgain.main(["p1", "--dir", str(tmp_path)]) != 0
    assert "loop_p1_dmi.txt" in capsys.readouterr().err


def test_no_crossing_fails(tmp_path):
    print("checking that a loop that never crosses unity fails")
    low = two_pole(FREQUENCY, 0.5, 1e5, 5e7)
    write_case(tmp_path, "p1", low, low, low, FREQUENCY)
    with pytest.raises(loopgain.MeasureError):
        loopgain.measure_case(str(tmp_path), "p1")


def test_no_run_folder_fails(monkeypatch):
    print("checking that no run folder fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loopgain.main([]) != 0
