"""Tests of the guard and supply-rejection measurements and of the loop deck's pins"""

import re

import numpy as np
import pytest

from loop import guard, supply
from loop.run import EDGE, FIRST_EDGE, PERIOD, RAMP, Run, deck
from measure import MeasureError

VDD = 1.2


def test_settled_since_known_answer():
    print("checking the time a condition takes to hold for good")
    time = np.linspace(0.0, 2e-6, 2001)
    held = (time > 0.3e-6) & ~((time > 0.5e-6) & (time < 0.7e-6))
    assert guard.settled_since(time, held, 0.1e-6, 1.9e-6) == pytest.approx(0.6e-6, abs=2e-9)
    assert guard.settled_since(time, np.ones_like(time, dtype=bool), 0.1e-6, 1.9e-6) == 0.0


def test_settled_since_fails_when_not_held_at_end():
    print("checking that a condition broken at the end fails")
    time = np.linspace(0.0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        guard.settled_since(time, time < 1.5e-6, 0.1e-6, 1.9e-6)


def test_span_outside_run_fails():
    print("checking that a span outside the run fails")
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        guard.peak(time, time, 0.5e-6, 2e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_of_either_sign(sign):
    print(f"checking the peak of a pulse of sign {sign:+g}")
    time = np.linspace(0.0, 1e-6, 1001)
    values = sign * 0.2 * np.exp(-((time - 0.4e-6) / 20e-9) ** 2) + 0.05 * np.exp(-((time - 0.8e-6) / 20e-9) ** 2)
    assert guard.peak(time, values, 0.0, 1e-6) == pytest.approx(0.2, rel=1e-3)
    assert guard.peak(time, values, 0.6e-6, 1e-6) == pytest.approx(0.05, rel=1e-3)


def test_bridge_state_signs():
    print("checking that +1 and -1 are told apart")
    data = {"v(hp)": np.array([1.2, 0.0, 0.0, 1.2]), "v(hn)": np.array([0.0, 1.2, 0.0, 1.2])}
    assert list(guard.bridge_state(data, 1, VDD)) == [True, False, False, False]
    assert list(guard.bridge_state(data, -1, VDD)) == [False, True, False, False]
    assert list(guard.bridge_state(data, 0, VDD)) == [False, False, True, False]
    assert list(guard.bridge_zero(data, VDD)) == [False, False, True, False]


def synthetic_run(first, before, after, clocks=60):
    """A run whose output is `before` until edge `first` and `after` from there, y1 still."""
    run = Run("synthetic", [0] * clocks, 0, VDD, pause=(first, 3e-6))
    time = np.linspace(0.0, run.edge(clocks) + 1e-9, 200001)
    output = np.where(time < run.edge(first), before, after)
    zero = np.zeros_like(time)
    run.data = {"time": time, "v(hp)": output, "v(hn)": zero, "v(x1.y1p)": zero, "v(x1.y1n)": zero}
    return run


@pytest.mark.parametrize("after, expected", [(0.4545, 0.5), (0.4455, 0.5), (0.459, 1.0)])
def test_tracking_known_answer(after, expected):
    print(f"checking tracking of {after} V against +1/2 of full scale")
    run = synthetic_run(16, 0.0, after)
    assert guard.tracking(run, 16) == pytest.approx(expected, abs=1e-6)


def test_tracking_windows_follow_the_restart():
    print("checking that the windows sit after the restart, not after the run's start")
    run = synthetic_run(40, 0.0, 0.45, clocks=90)
    assert guard.tracking(run, 40) == pytest.approx(0.0, abs=1e-6)
    assert guard.tracking(run, 0) == pytest.approx(50.0, abs=1e-6)


def test_tracking_corrects_the_integrator_charge():
    print("checking the charge correction: a y1 ramp of 16 mV over the windows reads 8 mV of output")
    run = synthetic_run(0, 0.45, 0.45)
    time = run.data["time"]
    run.data["v(x1.y1p)"] = 1e-3 * (time - FIRST_EDGE) / PERIOD
    # 1 mV of y1 a clock is 8 mV of output over a 16-clock window, 0.89% of full scale
    assert guard.tracking(run, 0) == pytest.approx(100 * 8e-3 / 0.9, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.4480, 0.4489), (0.4489, 0.4480)])
def test_rejection_both_orders(low, high):
    print(f"checking the PVDD change with outputs {low} and {high} V")
    assert supply.rejection({"low": low, "high": high}) == pytest.approx(0.1, abs=1e-9)


def test_rejection_missing_point_fails():
    print("checking that a missing PVDD point fails")
    with pytest.raises(KeyError):
        supply.rejection({"low": 0.45})


def clock_edges(text):
    """Rising mid-points of the PWL clock in a deck."""
    points = re.search(r"VCLK clk_source 0 pwl\(([^)]*)\)", text).group(1).split()
    values = [(float(points[index]), float(points[index + 1])) for index in range(0, len(points), 2)]
    return [(a[0] + b[0]) / 2 for a, b in zip(values, values[1:]) if a[1] == 0 and b[1] > 0]


def test_deck_pause_and_delay():
    print("checking the clock edges of a stopped and of a late clock")
    stopped = Run("stop", [1, 0] * 5, 50, VDD, pause=(4, 5e-6))
    edges = clock_edges(deck(stopped, "h", "n", "m"))
    assert len(edges) == 11
    assert edges[3] == pytest.approx(FIRST_EDGE + 3 * PERIOD)
    assert edges[4] - edges[3] == pytest.approx(PERIOD + 5e-6)
    late = Run("late", [0] * 4, 50, VDD, clock_delay=5e-6)
    assert clock_edges(deck(late, "h", "n", "m"))[0] == pytest.approx(FIRST_EDGE + 5e-6)
    assert "pulse" in deck(Run("steady", [0] * 4, 50, VDD), "h", "n", "m").split("VCLK")[1].split("\n")[0]


def test_deck_data_follows_the_stopped_clock():
    print("checking that D0 changes after the restart edge, not on the steady grid")
    run = Run("stop", [0, 0, 1, 1], 50, VDD, pause=(2, 5e-6))
    text = deck(run, "h", "n", "m")
    points = [float(value) for value in re.search(r"VD0 d0_source 0 pwl\(([^)]*)\)", text).group(1).split()]
    assert points[2] == pytest.approx(run.edge(2) + 3e-9)


def test_deck_power_and_test_pins():
    print("checking PVDD and the test pins in a deck")
    run = Run("test", [0] * 8, 50, VDD, power=1.32, test=[(RAMP, False, 1), (2e-6, True, 1), (2.5e-6, False, 1)])
    text = deck(run, "h", "n", "m")
    assert "X1 vdd 0 pvdd 0 clk" in text
    assert "VSUPPLY vdd 0 pwl(0 0 1e-06 1.2)" in text
    assert "VPOWER pvdd 0 pwl(0 0 1e-06 1.32)" in text
    ten = re.search(r"VTEN ten_source 0 pwl\(([^)]*)\)", text).group(1).split()
    assert [float(value) for value in ten[2::2]] == pytest.approx([2e-6, 2e-6 + EDGE, 2.5e-6, 2.5e-6 + EDGE])
    ts1 = re.search(r"VTS1 ts1_source 0 pwl\(([^)]*)\)", text).group(1)
    ts0 = re.search(r"VTS0 ts0_source 0 pwl\(([^)]*)\)", text).group(1).split()
    assert ts1 == "0 0"
    assert float(ts0[-1]) == VDD


@pytest.mark.parametrize("larger", ["y1", "y2"])
def test_integrator_peak_either_integrator(larger):
    print(f"checking the integrators' peak with {larger} the larger")
    time = np.linspace(0.0, 1e-6, 101)
    zero = np.zeros_like(time)
    data = {"time": time, "v(x1.y1p)": zero + (0.03 if larger == "y1" else 0.01), "v(x1.y1n)": zero,
            "v(x1.y2p)": zero, "v(x1.y2n)": zero + (0.03 if larger == "y2" else 0.01)}
    assert guard.integrator_peak(data, 0.0, 1e-6) == pytest.approx(0.03)
