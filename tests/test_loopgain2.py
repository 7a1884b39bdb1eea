import numpy as np
import pytest

from measure import loopgain2


def two_pole(path, gain, pole1, pole2):
    """Write a two-pole loop gain; return its exact phase margin."""
    print(f"writing two-pole loop gain to {path.name}")
    frequency = np.logspace(3, 10, 1401)
    response = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    phase = np.degrees(np.unwrap(np.angle(response)))
    columns = [frequency, 20 * np.log10(np.abs(response)), frequency, phase]
    np.savetxt(path, np.column_stack(columns))
    grid = np.logspace(6, 10, 400001)
    magnitude = np.abs(gain / ((1 + 1j * grid / pole1) * (1 + 1j * grid / pole2)))
    unity = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2)), unity


def test_two_pole_margin(tmp_path):
    exact, exact_unity = two_pole(tmp_path / "t.txt", 300, 1e5, 50e6)
    margin, unity = loopgain2.phase_margin(*loopgain2.load(tmp_path / "t.txt"))
    assert 55 < exact < 70
    assert margin == pytest.approx(exact, abs=0.5)
    assert unity == pytest.approx(exact_unity, rel=0.02)


def test_worse_phase_in_both_orders(tmp_path, capsys):
    worse, _ = two_pole(tmp_path / "low.txt", 300, 1e5, 50e6)
    better, _ = two_pole(tmp_path / "high.txt", 300, 1e5, 200e6)
    two_pole(tmp_path / "cm.txt", 100, 1e5, 100e6)
    for order in (["low.txt", "high.txt"], ["high.txt", "low.txt"]):
        assert loopgain2.main(["--dir", str(tmp_path), "--diff", *order, "--cm", "cm.txt"]) == 0
        printed = capsys.readouterr().out
        figure = float(printed.split("pm_deg = ")[1].split()[0])
        assert figure == pytest.approx(worse, abs=0.5)
        assert figure < better - 10


def test_no_crossing_fails(tmp_path):
    frequency = np.logspace(3, 6, 50)
    np.savetxt(tmp_path / "flat.txt", np.column_stack([frequency, np.full(50, 20.0), frequency, np.zeros(50)]))
    with pytest.raises(loopgain2.MeasureError, match="never falls"):
        loopgain2.phase_margin(*loopgain2.load(tmp_path / "flat.txt"))


def test_missing_file_fails(tmp_path):
    assert loopgain2.main(["--dir", str(tmp_path)]) == 1
