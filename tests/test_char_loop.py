"""Tests of the loop model's block characterisation."""

import shutil

import numpy as np
import pytest

from measure import MeasureError
from model import char_loop

PERIOD = char_loop.PERIOD
VDD = 1.2
VTH = 0.4
NS = 1e-9


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def clock_wave(time, high=VDD, delay=0.0):
    """CLK high for the first half of each period, 1 ns edges centred on the period starts."""
    phase = (time - char_loop.FIRST_EDGE - delay + 0.5 * NS) % PERIOD
    rising = np.clip(phase / NS, 0.0, 1.0)
    falling = np.clip((phase - PERIOD / 2) / NS, 0.0, 1.0)
    return high * np.where(time < char_loop.FIRST_EDGE - delay - 0.5 * NS, 0.0, rising - falling)


def edge(crossing, before, after, time):
    """A 1 ns ramp from before to after, through the middle at crossing."""
    return before + (after - before) * np.clip((time - crossing) / NS + 0.5, 0.0, 1.0)


# sampling and the integrator fit

def test_clock_samples_interpolates_inside_the_record():
    time = np.array([0.0, 1.0, 2.0])
    print("sampling a ramp at 0.5 and 1.25")
    assert char_loop.clock_samples(time, 2 * time, [0.5, 1.25]) == pytest.approx([1.0, 2.5])
    with pytest.raises(MeasureError):
        char_loop.clock_samples(time, time, [2.5])
    with pytest.raises(MeasureError):
        char_loop.clock_samples(np.array([0.0, 1.0, 1.0]), time, [0.5])


def integrator_record(gain, keep, offset, levels, level=0.05):
    y1 = level * np.asarray(levels, dtype=float)
    y2 = [0.0]
    for value in y1:
        y2.append(keep * y2[-1] + gain * value + offset)
    return y1, np.array(y2)


LEVELS = [1] * 5 + [0] * 3 + [-1] * 10 + [0] * 3


@pytest.mark.parametrize("gain", [0.25, -0.25, 0.125])
def test_integrator_fit_recovers_gain_keep_and_offset(gain):
    print(f"fitting a record of gain {gain}, keep 0.999 and 20 uV a clock")
    y1, y2 = integrator_record(gain, 0.999, 20e-6, LEVELS)
    fitted = char_loop.integrator_fit(y1, y2)
    assert fitted == pytest.approx((gain, 0.999, 20e-6), rel=1e-6, abs=1e-9)


def test_integrator_fit_rejects_bad_records():
    y1, y2 = integrator_record(0.25, 0.999, 0.0, LEVELS)
    print("fitting records of one sign, of mismatched length and with a gap")
    with pytest.raises(MeasureError, match="both signs"):
        char_loop.integrator_fit(np.abs(y1), y2)
    with pytest.raises(MeasureError, match="states"):
        char_loop.integrator_fit(y1, y2[:-1])
    broken = y2.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        char_loop.integrator_fit(y1, broken)


def write_int2(folder, gain, keep):
    """int2 record: y1 steps a quarter period before each edge, y2 moves during the clock's P1."""
    levels = char_loop.INT2_SCHEDULE
    y1_values, y2_values = integrator_record(gain, keep, 0.0, levels, char_loop.INT2_LEVEL)
    time = np.arange(0.0, char_loop.edge_time(char_loop.INT2_FIRST + len(levels)) + 5 * NS, 0.5 * NS)
    y1 = np.zeros_like(time)
    y2 = np.zeros_like(time)
    for index in range(len(levels)):
        start = char_loop.edge_time(char_loop.INT2_FIRST + index)
        y1 = np.where(time >= start - PERIOD / 4, y1_values[index], y1)
        y2 = np.where(time >= start + PERIOD / 2 + 5 * NS, y2_values[index + 1], y2)
    write_table(folder / "int2.txt", {"time": time, "y1": y1, "y2": y2})


def test_int2_figures_read_the_record_at_the_right_instants(tmp_path):
    print("writing an int2 record of gain 0.25 and keep 0.998")
    write_int2(tmp_path, 0.25, 0.998)
    assert char_loop.int2_figures(tmp_path) == pytest.approx((0.25, 0.998), rel=1e-6)


def test_int2_figures_fail_without_a_record(tmp_path):
    with pytest.raises(MeasureError):
        char_loop.int2_figures(tmp_path)
    (tmp_path / "int2.txt").write_text("time y1 y2\n0 0 0\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        char_loop.int2_figures(tmp_path)


# clock phases

def test_phase_windows_follow_the_clock():
    time = np.arange(0.0, char_loop.edge_time(3), 0.05 * NS)
    clk = clock_wave(time)
    # P2 high from 2 ns to 79 ns after the edge, P1 from 80 ns to 1 ns after the next edge
    after = (time - char_loop.FIRST_EDGE) % PERIOD
    p2 = VDD * ((after > 2 * NS) & (after < 79 * NS))
    p1 = VDD * ((after > 80 * NS) | (after < 1 * NS)) * (time > char_loop.FIRST_EDGE + 10 * NS)
    print("reading the phase windows of a synthetic clkgen")
    windows = char_loop.phase_windows(time, clk, {"p2": p2, "p1": p1}, VDD)
    assert windows["p2"] == pytest.approx((2 * NS, 79 * NS), abs=0.1 * NS)
    assert windows["p1"] == pytest.approx((80 * NS, PERIOD + 1 * NS), abs=0.1 * NS)
    with pytest.raises(MeasureError, match="crosses"):
        char_loop.phase_windows(time, clk, {"p2": np.zeros_like(time)}, VDD)
    doubled = VDD * ((after % (PERIOD / 2)) < 20 * NS)
    with pytest.raises(MeasureError, match="crosses"):
        char_loop.phase_windows(time, clk, {"p2": doubled}, VDD)


# quantizer trip points

def test_trip_ramps_step_once_a_clock():
    points, stop = char_loop.trip_ramps(0.05, 0.006, 0.001)
    times, values = np.array(points).T
    strobes = [char_loop.edge_time(index) for index in range(char_loop.TRIP_SKIP, 28)]
    u = np.interp(strobes, times, values)
    print("ramp at the strobes:", np.round(u * 1e3, 3))
    assert u[:13] == pytest.approx(-0.056 + 0.001 * np.arange(13), abs=1e-9)
    assert u[13:26] == pytest.approx(0.044 + 0.001 * np.arange(13), abs=1e-9)
    assert stop > char_loop.edge_time(27) + PERIOD / 2


def write_trip(folder, which, trip_p, trip_n, swap=False):
    """Ideal comparators deciding u at each strobe, read by the ramp of the deck."""
    scale = 1.0 if which == "y1" else 0.5
    points, stop = char_loop.trip_ramps(char_loop.VQ, char_loop.TRIP_WINDOW, char_loop.TRIP_STEP)
    times, values = np.array(points).T
    time = np.arange(0.0, stop, 0.2 * NS)
    strobe = clock_wave(time, delay=-0.4 * NS)
    u = scale * np.interp(time, times, values)
    qp, qn = np.zeros_like(time), np.zeros_like(time)
    for index in range(int((stop - char_loop.FIRST_EDGE) / PERIOD) + 1):
        at = char_loop.edge_time(index) + 0.4 * NS
        value = np.interp(at, time, u)
        qp = np.where(time >= at + NS, VDD * (value > trip_p), qp)
        qn = np.where(time >= at + NS, VDD * (value < trip_n), qn)
    if swap:
        qp, qn = qn, qp
    write_table(folder / f"trip_{which}.txt", {"time": time, "v(stb)": strobe, "u": u, "v(qp)": qp, "v(qn)": qn})


@pytest.mark.parametrize("which, trip_p, trip_n", [("y1", 0.0513, -0.0482), ("y2", 0.0243, -0.0261)])
def test_trip_figures_find_both_thresholds(tmp_path, which, trip_p, trip_n):
    print(f"writing a {which} ramp with trips {trip_p * 1e3} and {trip_n * 1e3} mV")
    write_trip(tmp_path, which, trip_p, trip_n)
    step = char_loop.TRIP_STEP * (1.0 if which == "y1" else 0.5)
    positive, negative = char_loop.trip_figures(tmp_path, which)
    assert positive == pytest.approx(trip_p, abs=0.5 * step + 1e-6)
    assert negative == pytest.approx(trip_n, abs=0.5 * step + 1e-6)


def test_trip_figures_fail_on_swapped_outputs_or_a_missing_record(tmp_path):
    write_trip(tmp_path, "y1", 0.05, -0.05, swap=True)
    print("reading swapped QP and QN")
    with pytest.raises(MeasureError):
        char_loop.trip_figures(tmp_path, "y1")
    with pytest.raises(MeasureError):
        char_loop.trip_figures(tmp_path, "y2")


# bridge timing

def write_bridge(folder, delays, dead, switching=("HP", "HN"), edges=None, ground=0.0):
    """Gates of a bridge that follows the decision schedule.

    delays and dead give each half's values for its changes in order, in ns. PVDD, PVSS and
    the gates sit ground volts above node 0.
    """
    states = char_loop.DECISION_SCHEDULE
    edges = len(states) if edges is None else edges
    stop = char_loop.edge_time(len(states) - 1) + PERIOD / 4
    time = np.arange(0.0, stop, 0.01 * NS)
    columns = {"time": time, "v(clk)": clock_wave(time), "v(pvdd)": np.full_like(time, VDD + ground),
               "v(pvss)": np.full_like(time, ground)}
    columns["v(clk)"] = np.where(time < char_loop.edge_time(edges) - 2 * NS, columns["v(clk)"], 0.0)
    for half, (gate_p, gate_n) in {"HP": ("v(gpp)", "v(gnp)"), "HN": ("v(gpn)", "v(gnn)")}.items():
        high = [state == (1 if half == "HP" else -1) for state in states]
        drive_p = np.full_like(time, -0.5)
        drive_n = np.full_like(time, 0.5)
        changes = 0
        for index in range(1, len(states)):
            if high[index] == high[index - 1] or half not in switching:
                continue
            leave = char_loop.edge_time(index) + delays[half][changes] * NS
            enter = leave + dead[half][changes] * NS
            leaving, entering = (drive_n, drive_p) if high[index] else (drive_p, drive_n)
            leaving[:] = np.where(time > leave - NS, edge(leave, 0.5, -0.5, time), leaving)
            entering[:] = np.where(time > enter - NS, edge(enter, -0.5, 0.5, time), entering)
            changes += 1
        columns[gate_p] = ground + VDD - VTH - drive_p
        columns[gate_n] = ground + drive_n + VTH
    write_table(folder / "bridge.txt", columns)


@pytest.mark.parametrize("ground", [0.0, 0.05])
def test_bridge_figures_take_the_longest_decision_and_shortest_dead_time(tmp_path, ground):
    orders = [({"HP": [1.2, 1.3], "HN": [1.5, 1.4]}, {"HP": [2.0, 1.8], "HN": [2.1, 1.9]}),
              ({"HP": [1.5, 1.4], "HN": [1.2, 1.3]}, {"HP": [2.1, 1.9], "HN": [2.0, 1.8]})]
    for delays, dead in orders:
        # an NMOS drive taken against node 0 would move its crossings by 50 ps at +50 mV
        print(f"writing a bridge with decisions {delays} and dead times {dead} ns, PVSS at {ground * 1e3:g} mV")
        write_bridge(tmp_path, delays, dead, ground=ground)
        decision, shortest = char_loop.bridge_figures(tmp_path, VDD, VTH, VTH)
        assert decision == pytest.approx(1.5 * NS, abs=0.02 * NS)
        assert shortest == pytest.approx(1.8 * NS, abs=0.02 * NS)


def test_bridge_figures_fail_on_overlap_a_stuck_half_or_a_short_record(tmp_path):
    delays = {"HP": [1.2, 1.3], "HN": [1.5, 1.4]}
    print("writing a bridge whose HN switches overlap")
    write_bridge(tmp_path, delays, {"HP": [2.0, 1.8], "HN": [2.1, -0.3]})
    with pytest.raises(MeasureError, match="overlap"):
        char_loop.bridge_figures(tmp_path, VDD, VTH, VTH)
    print("writing a bridge whose HN never switches")
    write_bridge(tmp_path, delays, {"HP": [2.0, 1.8], "HN": [2.1, 1.9]}, switching=("HP",))
    with pytest.raises(MeasureError, match="HN"):
        char_loop.bridge_figures(tmp_path, VDD, VTH, VTH)
    print("writing a bridge record with a CLK edge missing")
    write_bridge(tmp_path, delays, {"HP": [2.0, 1.8], "HN": [2.1, 1.9]}, edges=len(char_loop.DECISION_SCHEDULE) - 1)
    with pytest.raises(MeasureError, match="edges"):
        char_loop.bridge_figures(tmp_path, VDD, VTH, VTH)
    print("writing a bridge record without v(pvss)")
    write_bridge(tmp_path, delays, {"HP": [2.0, 1.8], "HN": [2.1, 1.9]})
    text = (tmp_path / "bridge.txt").read_text().replace("v(pvss)", "v(other)", 1)
    (tmp_path / "bridge.txt").write_text(text)
    with pytest.raises(MeasureError, match="pvss"):
        char_loop.bridge_figures(tmp_path, VDD, VTH, VTH)
    (tmp_path / "bridge.txt").unlink()
    with pytest.raises(MeasureError):
        char_loop.bridge_figures(tmp_path, VDD, VTH, VTH)


# static switch figures

def static_point(rp, rn, drop_low, drop_high, current=0.028):
    values = {"v(pvdd_board)": VDD, "v(hp_c)": -drop_low, "v(hn_c)": VDD + drop_high}
    for copy, high, low in (("a", "hp", "hn"), ("b", "hn", "hp")):
        on_p, off_p = ("gpp", "gpn") if high == "hp" else ("gpn", "gpp")
        on_n, off_n = ("gnn", "gnp") if high == "hp" else ("gnp", "gnn")
        values.update({f"v({on_p}_{copy})": 0.0, f"v({off_p}_{copy})": VDD,
                       f"v({on_n}_{copy})": VDD, f"v({off_n}_{copy})": 0.0,
                       f"v({high}_{copy})": VDD - rp * current, f"v({low}_{copy})": rn * current})
    return values


def test_switch_figures_split_the_path_and_average_the_drops():
    print("reading a static point of 0.6 and 0.4 ohm, drops 0.5 and 0.46 V")
    rp, rn, diode, drops = char_loop.switch_figures(static_point(0.6, 0.4, 0.5, 0.46), VDD, 0.028)
    assert (rp, rn, diode) == pytest.approx((0.6, 0.4, 0.48))
    assert drops == pytest.approx([0.5, 0.46])


def test_switch_figures_fail_on_wrong_gates_or_no_drop():
    values = static_point(0.6, 0.4, 0.5, 0.46)
    values["v(gpp_a)"] = VDD
    with pytest.raises(MeasureError, match="rails"):
        char_loop.switch_figures(values, VDD, 0.028)
    with pytest.raises(MeasureError, match="drop"):
        char_loop.switch_figures(static_point(0.6, 0.4, -0.01, 0.46), VDD, 0.028)


# decks and the simulator

def test_decks_step_the_inputs_after_the_supply_ramp():
    corner = {"vdd": 1.2, "temp": 27, "vref": 0.9}
    points = char_loop.stepped([0, 1, 1, -1], lambda k: char_loop.edge_time(k) - PERIOD / 4, 0.05)
    print("stepped points:", points)
    times, values = np.array(points).T
    assert np.interp([char_loop.edge_time(k) for k in range(4)], times, values) == pytest.approx([0, 0.05, 0.05, -0.05])
    lines = char_loop.differential("y1", corner, points)
    assert "0.625" in lines[0] and "0.575" in lines[2]
    with pytest.raises(MeasureError, match="ramp"):
        char_loop.differential("y1", corner, [(0.0, 0.0), (50 * NS, 0.01)])


def test_bridge_decks_feed_every_rail_through_its_own_pin():
    corner = {"vdd": 1.2, "temp": 27, "vref": 0.9}
    for deck in (char_loop.bridge_deck("header.spice", "cells.spice", corner),
                 char_loop.switch_deck("header.spice", "cells.spice", corner)):
        lines = [line.split() for line in deck.splitlines() if line and line[0] in "RLX"]
        resistors = {line[2]: line for line in lines if line[0].startswith("RPIN_")}
        inductors = {line[2]: line for line in lines if line[0].startswith("LPIN_")}
        blocks = [line for line in lines if line[-1] in ("state_logic", "nov_buf", "hbridge") and line[0] != "XREP"]
        print(f"{deck.splitlines()[0]}: {len(blocks)} blocks on {len(inductors)} pins")
        assert any(line[-1] == "hbridge" for line in blocks) and any(line[-1] == "nov_buf" for line in blocks)

        # check each block's rails: 1 nH from the chip node, then 0.2 ohm from the board's node
        # nov_buf's last stages sit on PVDD and PVSS, its other stages on VDD and VSS
        for line in blocks:
            rails = [(line[-3], line[-2])]
            if line[-1] == "nov_buf":
                rails = [(line[-5], line[-4]), (line[-3], line[-2])]
                assert rails[0][1].startswith("vss") and rails[1][1].startswith("pvss")
            else:
                assert rails[0][1].startswith("pvss" if line[-1] == "hbridge" else "vss")
            for supply, ground in rails:
                for chip, board in ((supply, f"{supply.split('_')[0]}_board"), (ground, "0")):
                    _, pin, _, henry = inductors[chip]
                    assert float(henry) == pytest.approx(1e-9)
                    assert resistors[pin][1] == board and float(resistors[pin][3]) == pytest.approx(0.2)


def pwl_of(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    numbers = np.array([float(value) for value in line.split("pwl(")[1].rstrip(")").split()])
    return numbers[0::2], numbers[1::2]


@pytest.mark.parametrize("which, scale", [("y1", 1.0), ("y2", 0.5)])
def test_trip_deck_ramps_the_chosen_input(which, scale):
    corner = {"vdd": 1.2, "temp": 27, "vref": 0.9}
    windows = {name: (1 * NS, 70 * NS) for name in char_loop.PHASES}
    deck = char_loop.trip_deck("header.spice", "cells.spice", corner, windows, which)
    strobe = char_loop.edge_time(char_loop.TRIP_SKIP)
    positive = np.interp(strobe, *pwl_of(deck, f"V{which.upper()}P"))
    negative = np.interp(strobe, *pwl_of(deck, f"V{which.upper()}N"))
    print(f"{which} at the first read strobe: {(positive - negative) * 1e3:.3f} mV")
    assert positive - negative == pytest.approx(scale * (-char_loop.VQ - char_loop.TRIP_WINDOW), abs=1e-7)
    other = "y2" if which == "y1" else "y1"
    assert np.ptp(pwl_of(deck, f"V{other.upper()}P")[1] - pwl_of(deck, f"V{other.upper()}N")[1]) == 0


def test_characterise_rejects_a_bad_corner_or_missing_files(tmp_path):
    with pytest.raises(MeasureError, match="corner"):
        char_loop.characterise(tmp_path, "header.spice", "cells.spice", {"vdd": 1.2, "temp": 27})
    with pytest.raises(MeasureError, match="missing"):
        char_loop.characterise(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                               {"vdd": 1.2, "temp": 27, "vref": 0.9})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_deck_fails_on_a_broken_deck(tmp_path):
    print("running a deck with an unknown subcircuit")
    deck = "* broken\nV1 a 0 1\nX1 a 0 nothing_here\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        char_loop.run_deck(tmp_path, "broken", deck)
