"""Second integrator, quantizer and bridge characterisation for the loop model."""

import math
import os
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.bridge import crossings, read_table
from measure.threshold import decisions, rising_crossings, trip

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 156.25e-9
EDGE = 1e-9
RAMP = 100e-9
FIRST_EDGE = 200e-9
PIN_OHM = 200
PACKAGE_OHM = 0.2
PACKAGE_HENRY = 1e-9
PACKAGE_FARAD = 1e-12
LOAD_CURRENT = 28e-3
WORKERS = 3

# figures and the range outside which a figure is taken as a failed measurement
# wide enough for a capacitor a size off, which the model must see rather than this check
PLAUSIBLE = {
    "int2_gain": (0.05, 2.0),
    "int2_keep": (0.9, 1.001),
    "vq_y1_pos_v": (0.02, 0.1),
    "vq_y1_neg_v": (-0.1, -0.02),
    "vq_y2_pos_v": (0.01, 0.05),
    "vq_y2_neg_v": (-0.05, -0.01),
    "decision_s": (0.2e-9, 40e-9),
    "dead_s": (0.1e-9, 10e-9),
    "rp_ohm": (0.05, 5.0),
    "rn_ohm": (0.05, 5.0),
    "diode_v": (0.2, 1.0),
}
KEYS = list(PLAUSIBLE)

# int2: y1 in units of INT2_LEVEL for each clock after the reset
INT2_LEVEL = 0.05
INT2_SCHEDULE = [0] * 2 + [1] * 5 + [0] * 3 + [-1] * 10 + [0] * 3
INT2_FIRST = 2

# quantizer: slow ramps on u = y1 + 2 y2 through both designed thresholds
VQ = 0.05
TRIP_WINDOW = 0.006
TRIP_STEP = 0.001
TRIP_SKIP = 2

# bridge: u for each clock, 10 mV past the threshold for +1 and -1
# The first strobe comes before any auto-zero, so its decision is not read.
DECISION_LEVEL = 0.06
DECISION_SCHEDULE = [0, 0, 1, -1, 0]
DECISION_READ = 1
RECEIVER_PRESET = 28e-3

# estimated wire loads of demure_bridge
WIRES = {"p1": "40f", "p1b": "40f", "p1e": "40f", "p1eb": "40f", "p2": "40f", "p2b": "40f",
         "p2e": "40f", "p2eb": "40f", "stb": "25f", "stbb": "25f", "y1p": "50f", "y1n": "50f",
         "y2p": "50f", "y2n": "50f", "qp": "20f", "qn": "20f", "dpos": "30f", "dneg": "30f",
         "hpon": "20f", "hnon": "20f", "gpp": "60f", "gnp": "60f", "gpn": "60f", "gnn": "60f",
         "hp": "300f", "hn": "300f", "vcm": "50f", "vref": "100f", "clk": "30f"}

# estimated gate loads of every switch on the phases and strobes
PHASE_LOADS = {"p1": "150f", "p1b": "150f", "p1e": "100f", "p1eb": "100f", "p2": "150f", "p2b": "150f",
               "p2e": "100f", "p2eb": "100f", "stb": "60f", "stbb": "60f"}
PHASES = list(PHASE_LOADS)
PHASE_CLOCKS = 2


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


# deck pieces

def preamble(title, header, netlist, corner, parents=()):
    lines = [f"* {title}", f".include {header}", f".temp {corner['temp']:g}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / (parent + '.spice')}" for parent in parents]
    return lines + [""]


def wires(nodes, vss="0"):
    return [f"XW_{node} {node} {vss} cparasitic c={WIRES[node]}" for node in nodes]


def pin(name, points):
    """A pin driven from a PWL source through the pin resistance."""
    values = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return [f"V{name.upper()} {name}_source 0 pwl({values})", f"R{name.upper()} {name}_source {name} {PIN_OHM}"]


def grounded(names):
    return [f"R{name.upper()} {name} 0 {PIN_OHM}" for name in names]


def supplies(corner):
    return [f"VDD vdd 0 pwl(0 0 {RAMP:g} {corner['vdd']:g})"]


def package_pins(copy="", rails=("vdd", "vss", "pvdd", "pvss")):
    """Chip rails, each through its own package pin from the board's supplies or node 0."""
    lines = []
    for rail in rails:
        board = f"{rail}_board" if rail in ("vdd", "pvdd") else "0"
        chip = rail + copy
        lines += [f"RPIN_{chip.upper()} {board} {chip}_pin {PACKAGE_OHM:g}",
                  f"CPKG_{chip.upper()} {chip}_pin 0 {PACKAGE_FARAD:g}",
                  f"LPIN_{chip.upper()} {chip}_pin {chip} {PACKAGE_HENRY:g}"]
    return lines


def board_supplies(corner, ramp=True):
    vdd = corner["vdd"]
    level = f"pwl(0 0 {RAMP:g} {vdd:g})" if ramp else f"{vdd:g}"
    return [f"VDD vdd_board 0 {level}", f"VPVDD pvdd_board 0 {level}"]


def bias(corner, vss="0"):
    return [
        "IREF vdd ibias 10u",
        f"XBIAS ibias ib1 ib2 ib3 vcm vdd {vss} bias",
        f"VVREF vref_source 0 pwl(0 0 {RAMP:g} {corner['vref']:g})",
        "RVREF vref_source vref 20",
    ] + wires(["vcm", "vref"], vss)


def clock_pin(corner, vss="0"):
    vdd = corner["vdd"]
    return [
        f"VCLK clk_source 0 pulse(0 {vdd:g} {FIRST_EDGE - EDGE / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"RCLK clk_source clk {PIN_OHM}",
        "CPIN_CLK clk 0 1p",
    ] + wires(["clk"], vss)


def clock_generator(vss="0"):
    return [f"XCLOCK clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb stbb vdd {vss} clkgen"] + wires(PHASES, vss)


def phase_sources(windows, corner):
    """Phase and strobe pins from pulse sources through the pin resistance, at clkgen's timing."""
    vdd = corner["vdd"]
    lines = []
    for name in PHASES:
        rise, fall = windows[name]
        width = fall - rise - EDGE
        if width <= 0:
            raise MeasureError(f"{name} is high for only {(fall - rise) * 1e9:.2f} ns")
        lines += [f"V{name.upper()} {name}_source 0 pulse(0 {vdd:g} {FIRST_EDGE + rise - EDGE / 2:.6e} "
                  f"{EDGE:g} {EDGE:g} {width:.6e} {PERIOD:g})",
                  f"R{name.upper()} {name}_source {name} {PIN_OHM}"]
    return lines + wires(PHASES)


def quantizer(gate_loads=True, vss="0"):
    lines = [f"XQUANT y1p y1n y2p y2n p1 p1b p2 p2b p2e p2eb stb stbb vref qp qn ib3 vcm vdd {vss} quant3"]
    lines += wires(["y1p", "y1n", "y2p", "y2n", "qp", "qn"], vss)
    if gate_loads:
        # state_logic's gates on QP and QN
        lines += [f"XLQP1 qpl1 qp vdd {vss} sg13g2_inv_1", f"XLQP2 qpl2 qp vdd {vss} sg13g2_inv_1",
                  f"XLQN1 qnl1 qn vdd {vss} sg13g2_inv_1", f"XLQN2 qnl2 qn vdd {vss} sg13g2_inv_1"]
    return lines


def bridge_path():
    return [
        "XLOGIC clk d1 d0 ten ts1 ts0 qp qn hold dpos dneg hpon hnon q1 q0 tens vdd vss state_logic",
        "XNOV hpon hnon gpp gnp gpn gnn vdd vss pvdd pvss nov_buf",
        "XDECAP vdd vss pvdd pvss decap",
        "XHB gpp gnp gpn gnn hp hn pvdd pvss hbridge",
        "CQ1 q1 vss 100f",
        "CQ0 q0 vss 100f",
    ] + wires(["dpos", "dneg", "hpon", "hnon"], "vss") + wires(["gpp", "gnp", "gpn", "gnn", "hp", "hn"], "pvss")


def differential(name, corner, points):
    """A differential pair of pins around mid-rail from (time, difference) points, after the supply ramp."""
    middle = corner["vdd"] / 2
    if points[0][0] != 0.0 or any(t <= RAMP for t, _ in points[1:]):
        raise MeasureError(f"{name} changes before the supply ramp ends")
    start = points[0][1]
    positive = [(0.0, 0.0), (RAMP, middle + start / 2)] + [(t, middle + v / 2) for t, v in points[1:]]
    negative = [(0.0, 0.0), (RAMP, middle - start / 2)] + [(t, middle - v / 2) for t, v in points[1:]]
    return pin(f"{name}p", positive) + pin(f"{name}n", negative)


def stepped(levels, step_at, scale):
    """PWL points that reach scale * levels[k] by step_at(k) + EDGE."""
    points, previous = [(0.0, scale * levels[0])], levels[0]
    for index, level in enumerate(levels):
        if level != previous:
            start = step_at(index)
            points += [(start, scale * previous), (start + EDGE, scale * level)]
            previous = level
    return points


def control(saves, table, vectors, lets=(), analysis="run"):
    lines = [".control"]
    if saves:
        lines.append("save " + " ".join(saves))
    lines += [analysis] + list(lets)
    lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {table} {' '.join(vectors)}", ".endc", ".end"]
    return lines


def text(lines):
    return "\n".join(lines) + "\n"


# decks

def clkgen_deck(header, netlist, corner):
    """clkgen with the switch loads of the whole circuit."""
    stop = edge_time(PHASE_CLOCKS) + 2e-9
    probes = ["v(clk)"] + [f"v({name})" for name in PHASES]
    lines = preamble("clock phase timing", header, netlist, corner)
    lines += supplies(corner) + clock_pin(corner) + clock_generator()
    lines += [f"XL_{name} {name} 0 cparasitic c={load}" for name, load in PHASE_LOADS.items()]
    lines += ["", ".options method=gear reltol=1e-4", f".tran 0.1n {stop:.6e} 0 4n"]
    lines += control(probes, "clkgen.txt", probes)
    return text(lines)


def int2_deck(header, netlist, corner, windows):
    """int2 from reset through steps of y1 of both signs, into the quantizer's input capacitance."""
    vdd = corner["vdd"]
    count = len(INT2_SCHEDULE)
    release = edge_time(INT2_FIRST - 1) + 20e-9
    stop = edge_time(INT2_FIRST + count) + 2e-9
    y1 = stepped(INT2_SCHEDULE, lambda k: edge_time(INT2_FIRST + k) - PERIOD / 4, INT2_LEVEL)
    lines = preamble("int2 gain and leak", header, netlist, corner, ["int2"])
    lines += supplies(corner) + bias(corner) + phase_sources(windows, corner)
    lines += pin("rst", [(0.0, 0.0), (RAMP, vdd), (release, vdd), (release + EDGE, 0.0)])
    lines += differential("y1", corner, y1)
    lines += ["XINT2 y1p y1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst y2p y2n ib2 vcm vdd 0 int2"]
    lines += wires(["y1p", "y1n", "y2p", "y2n"])
    lines += ["* quant3's input capacitance", "XQY2P y2p 0 cparasitic c=400f", "XQY2N y2n 0 cparasitic c=400f"]
    lines += ["", ".options method=gear reltol=3e-4", f".tran 1n {stop:.6e} 0 4n"]
    lines += control(["v(y1p)", "v(y1n)", "v(y2p)", "v(y2n)"], "int2.txt", ["y1", "y2"],
                     lets=["let y1 = v(y1p) - v(y1n)", "let y2 = v(y2p) - v(y2n)"])
    return text(lines)


def trip_ramps(center, window, step):
    """PWL points of two slow ramps on u through -center and +center, and the stop time.

    Each ramp moves by step a clock. The jump between them lands 10 ns after a strobe.
    """
    count = int(round(2 * window / step))
    firsts = [TRIP_SKIP, TRIP_SKIP + count + 1]
    starts = [-center - window, center - window]
    stop = edge_time(firsts[1] + count) + PERIOD / 2 + 5e-9

    def line(ramp, t):
        return starts[ramp] + step * (t - edge_time(firsts[ramp])) / PERIOD

    begin = edge_time(firsts[0] - 1) + 10e-9
    jump = edge_time(firsts[0] + count) + 10e-9
    points = [(0.0, line(0, begin)), (begin, line(0, begin)), (jump, line(0, jump)),
              (jump + EDGE, line(1, jump + EDGE)), (stop, line(1, stop))]
    return points, stop


def trip_deck(header, netlist, corner, windows, which):
    """quant3 with a slow ramp on y1 or y2 and the other input held at zero."""
    scale = 1.0 if which == "y1" else 0.5
    points, stop = trip_ramps(VQ, TRIP_WINDOW, TRIP_STEP)
    other = "y2" if which == "y1" else "y1"
    lines = preamble(f"quantizer trip points on {which}", header, netlist, corner, ["quant3"])
    lines += supplies(corner) + bias(corner) + phase_sources(windows, corner)
    lines += differential(which, corner, [(t, scale * u) for t, u in points])
    lines += differential(other, corner, [(0.0, 0.0)])
    lines += quantizer()
    lines += ["", ".options method=gear reltol=3e-4", f".tran 1n {stop:.6e} 0 4n"]
    lines += control(["v(stb)", f"v({which}p)", f"v({which}n)", "v(qp)", "v(qn)"], f"trip_{which}.txt",
                     ["v(stb)", "u", "v(qp)", "v(qn)"], lets=[f"let u = v({which}p) - v({which}n)"])
    return text(lines)


def bridge_deck(header, netlist, corner):
    """CLK to the power gates through clkgen, quant3, state_logic, nov_buf and hbridge, with the receiver."""
    u = stepped(DECISION_SCHEDULE, lambda k: edge_time(k - 1) + 10e-9, DECISION_LEVEL)
    stop = edge_time(len(DECISION_SCHEDULE) - 1) + PERIOD / 4
    probes = ["v(clk)", "v(gpp)", "v(gnp)", "v(gpn)", "v(gnn)", "v(pvdd)", "v(pvss)"]
    lines = preamble("bridge decision delay and dead time", header, netlist, corner, ["quant3"])
    lines += board_supplies(corner) + package_pins()
    lines += bias(corner, "vss") + clock_pin(corner, "vss") + clock_generator("vss")
    lines += differential("y1", corner, u) + differential("y2", corner, [(0.0, 0.0)])
    lines += quantizer(gate_loads=False, vss="vss")
    lines += grounded(["d1", "d0", "ten", "ts1", "ts0", "hold"]) + bridge_path()
    lines += [
        "",
        "* receiver, its current preset by a source that dies within 100 ps",
        "RREC hp rx 32",
        "LREC rx hn 1m",
        "RPAR rx hn 200k",
        f"IPRE hn rx pwl(0 {RECEIVER_PRESET:g} 100p 0)",
        "",
        ".options method=gear reltol=3e-4",
        f".tran 1n {stop:.6e} 0 4n",
    ]
    lines += control(probes, "bridge.txt", probes)
    return text(lines)


def switch_deck(header, netlist, corner):
    """hbridge in static states: +1 and -1 through nov_buf with 28 mA through the path, both
    switches of each half off with 28 mA out of HP and into HN, and the threshold replica."""
    vdd = corner["vdd"]
    lines = preamble("bridge switches in static states", header, netlist, corner)
    lines += board_supplies(corner, ramp=False) + [""]

    # give each copy package pins of its own, so that no copy's current drops across another's pin
    for copy, (high, low) in (("a", ("hpon", "hnon")), ("b", ("hnon", "hpon"))):
        lines += package_pins(f"_{copy}")
        lines += [f"R{high.upper()}_{copy} vdd_board {high}_{copy} {PIN_OHM}", f"R{low.upper()}_{copy} {low}_{copy} 0 {PIN_OHM}",
                  f"XNOV_{copy} hpon_{copy} hnon_{copy} gpp_{copy} gnp_{copy} gpn_{copy} gnn_{copy} vdd_{copy} vss_{copy} pvdd_{copy} pvss_{copy} nov_buf",
                  f"XHB_{copy} gpp_{copy} gnp_{copy} gpn_{copy} gnn_{copy} hp_{copy} hn_{copy} pvdd_{copy} pvss_{copy} hbridge",
                  f"ILOAD_{copy} {high[:2]}_{copy} {low[:2]}_{copy} {LOAD_CURRENT:g}", ""]
    lines += ["* both switches off"] + package_pins("_c", ("pvdd", "pvss"))
    lines += [
        f"RGPP_c pvdd_c gpp_c {PIN_OHM}", f"RGNP_c gnp_c pvss_c {PIN_OHM}",
        f"RGPN_c pvdd_c gpn_c {PIN_OHM}", f"RGNN_c gnn_c pvss_c {PIN_OHM}",
        "XHB_c gpp_c gnp_c gpn_c gnn_c hp_c hn_c pvdd_c pvss_c hbridge",
        f"IOUT_c hp_c 0 {LOAD_CURRENT:g}",
        f"IIN_c 0 hn_c {LOAD_CURRENT:g}",
        "",
        "* threshold replica at half the supply across each switch",
        "XREP vthgp 0 prepd vthgn repd repd prepd 0 hbridge",
        f"VREPP prepd 0 {vdd:g}", f"VREPGP vthgp 0 {vdd - 0.4:g}", "VREPGN vthgn 0 0.4", f"VREPD repd 0 {vdd / 2:g}",
        "",
    ]
    nodes = [f"v({node}_{copy})" for copy in "ab" for node in ("gpp", "gnp", "gpn", "gnn", "hp", "hn")]
    nodes += ["v(hp_c)", "v(hn_c)", "v(pvdd_board)", "vthn", "vthp"]
    lines += control([], "switches.txt", nodes, analysis="op",
                     lets=["let vthn = @n.xrep.xmnn.nsg13_lv_nmos[vth]", "let vthp = @n.xrep.xmpp.nsg13_lv_pmos[vth]"])
    return text(lines)


# ngspice

FAILURES = ["error", "aborted", "timestep too small", "unknown model", "singular matrix", "no convergence"]


def run_deck(folder, name, deck):
    """Run one deck in batch mode on one thread; returns its CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = clock.time()
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    for line in log.read_text(errors="replace").splitlines():
        if any(word in line.lower() for word in FAILURES):
            raise MeasureError(f"{name}: ngspice reported '{line.strip()}'; see {log}")
    if code != 0:
        raise MeasureError(f"{name}: ngspice exited with {code}; see {log}")
    print(f"  {name}: {clock.time() - started:.1f} s, {cpu:.1f} s of CPU", flush=True)
    return cpu


# measurements

def clock_samples(time, signal, times):
    """signal interpolated at each of times, all of which must lie inside the record."""
    times = np.asarray(times, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("record time does not increase")
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise MeasureError(f"sample times outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return np.interp(times, time, signal)


def phase_windows(time, clk, signals, supply):
    """Each phase's high window (rise, fall) in seconds after a rising CLK edge.

    The window is read in the last whole clock of the record, and its fall may lie in the next clock.
    """
    level = supply / 2
    edges = rising_crossings(time, clk, level)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising CLK edges in the clkgen run")
    begin, end = edges[-2], edges[-1]
    windows = {}
    for name, signal in signals.items():
        found = [(t, sense) for t, sense in crossings(time, signal, level) if begin <= t < end]
        rises = [t - begin for t, sense in found if sense > 0]
        falls = [t - begin for t, sense in found if sense < 0]
        if len(rises) != 1 or len(falls) != 1:
            raise MeasureError(f"{name} crosses mid-rail {len(rises)} times up and {len(falls)} down in one clock")
        rise, fall = rises[0], falls[0]
        windows[name] = (rise, fall if fall > rise else fall + (end - begin))
    return windows


def integrator_fit(y1, y2):
    """Gain, keep and offset of y2[k+1] = keep y2[k] + gain y1[k] + offset, by least squares.

    y1 holds one value a clock and y2 one more: the state before each clock and after the last.
    """
    y1, y2 = np.asarray(y1, dtype=float), np.asarray(y2, dtype=float)
    if len(y2) != len(y1) + 1:
        raise MeasureError(f"{len(y1)} inputs need {len(y1) + 1} states, not {len(y2)}")
    if len(y1) < 6:
        raise MeasureError(f"{len(y1)} clocks are too few for the fit")
    if not (np.all(np.isfinite(y1)) and np.all(np.isfinite(y2))):
        raise MeasureError("non-finite samples")
    span = np.max(np.abs(y1))
    if span <= 0 or np.max(y1) < 0.5 * span or np.min(y1) > -0.5 * span:
        raise MeasureError("the input must take both signs")
    basis = np.column_stack([y2[:-1], y1, np.ones_like(y1)])
    (keep, gain, offset), _, rank, _ = np.linalg.lstsq(basis, y2[1:], rcond=None)
    if rank < 3:
        raise MeasureError("the record does not separate gain, keep and offset")
    return float(gain), float(keep), float(offset)


def trip_points(time, strobe, u, qp, qn, step):
    """Trip points of QP (going high as u rises) and QN (going high as u falls), in volts of u."""
    _, u_edge, p_bits, n_bits, _ = decisions(time, strobe, u, qp, qn, PERIOD, skip=TRIP_SKIP)
    positive = trip(u_edge, p_bits, True, "QP", 1.5 * step)
    negative = trip(u_edge, n_bits, False, "QN", 1.5 * step)
    if not negative < 0 < positive:
        raise MeasureError(f"trip points {negative * 1e3:.2f} mV and {positive * 1e3:.2f} mV do not straddle zero")
    return positive, negative


def switch_drives(table, vthn, vthp):
    """Gate overdrive of each half-bridge's PMOS and NMOS against the chip's PVDD and PVSS,
    positive while the switch conducts."""
    pvdd, pvss = table["v(pvdd)"], table["v(pvss)"]
    return {"HP": (pvdd - table["v(gpp)"] - vthp, table["v(gnp)"] - pvss - vthn),
            "HN": (pvdd - table["v(gpn)"] - vthp, table["v(gnn)"] - pvss - vthn)}


def first_crossing(time, signal, begin, end, sense):
    found = [t for t, s in crossings(time, signal, 0.0) if s == sense and begin <= t <= end]
    return found[0] if found else None


def bridge_timing(time, edges, drives, states, settle=5e-9):
    """Decision delays and dead times of every half-bridge change.

    states[k] is the bridge state (+1, 0, -1) that the CLK edge edges[k] decides. A decision
    delay runs from the CLK edge to the switch that was on leaving conduction, and a dead time
    from there to the other switch entering; an overlap reads as a negative dead time.
    """
    if len(edges) != len(states):
        raise MeasureError(f"{len(edges)} CLK edges for {len(states)} states")
    delays, dead = [], []
    for half, (drive_p, drive_n) in drives.items():
        high = [state == (1 if half == "HP" else -1) for state in states]
        for index, edge in enumerate(edges):
            end = edges[index + 1] - settle if index + 1 < len(edges) else time[-1]

            # check the switches at the end of the clock
            after = tuple(bool(clock_samples(time, drive, [end])[0] > 0) for drive in (drive_p, drive_n))
            if after != (high[index], not high[index]):
                raise MeasureError(f"{half} is not in state {states[index]:+d} after the CLK edge at {edge * 1e9:.1f} ns")
            if index == 0 or high[index] == high[index - 1]:
                continue

            # find the leaving and entering crossings within the clock
            leaving, entering = (drive_n, drive_p) if high[index] else (drive_p, drive_n)
            t_leave = first_crossing(time, leaving, edge, end, -1)
            t_enter = first_crossing(time, entering, edge, end, 1)
            if t_leave is None or t_enter is None:
                raise MeasureError(f"{half} did not change state after the CLK edge at {edge * 1e9:.1f} ns")
            delays.append(t_leave - edge)
            dead.append(t_enter - t_leave)
    if not delays:
        raise MeasureError("the bridge never changed state")
    return delays, dead


def switch_figures(values, supply, current):
    """PMOS and NMOS on-resistance from the +1 and -1 copies, and the mean drop past either rail
    with both switches off, from the static-state operating point.

    Every drop is taken from the board's PVDD and ground, so each switch resistance and diode
    drop includes its rail's package pin, because the loop model's rails are the board's.
    """
    rp, rn = [], []
    for copy, state in (("a", 1), ("b", -1)):
        at = {name: values[f"v({name}_{copy})"] for name in ("gpp", "gnp", "gpn", "gnn", "hp", "hn")}

        # check that nov_buf drives the state's gates to the rails
        on_p, on_n = ("gpp", "gnn") if state > 0 else ("gpn", "gnp")
        off_p, off_n = ("gpn", "gnp") if state > 0 else ("gpp", "gnn")
        low, high = 0.1 * supply, 0.9 * supply
        if not (at[on_p] < low and at[off_n] < low and at[on_n] > high and at[off_p] > high):
            raise MeasureError(f"gates not at the rails in state {state:+d}: "
                               + ", ".join(f"{name} {value:.3f} V" for name, value in at.items()))
        high_pin, low_pin = ("hp", "hn") if state > 0 else ("hn", "hp")
        rp.append((values["v(pvdd_board)"] - at[high_pin]) / current)
        rn.append(at[low_pin] / current)

    # drop past PVSS on HP and past PVDD on HN
    drops = [-values["v(hp_c)"], values["v(hn_c)"] - values["v(pvdd_board)"]]
    if min(drops) <= 0:
        raise MeasureError(f"no drop past the rails with both switches off: {drops[0]:.3f} V, {drops[1]:.3f} V")
    return float(np.mean(rp)), float(np.mean(rn)), float(np.mean(drops)), drops


# characterisation

def read_single(path, names):
    table = read_table(path, names, min_rows=1)
    return {name: float(table[name][-1]) for name in names}


def checked_corner(corner):
    try:
        values = {key: float(corner[key]) for key in ("vdd", "temp", "vref")}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"corner needs vdd, temp and vref as numbers: {error}") from None
    if not all(math.isfinite(value) for value in values.values()) or not 0.8 < values["vdd"] < 1.6:
        raise MeasureError(f"implausible corner {values}")
    return values


def int2_figures(folder):
    table = read_table(folder / "int2.txt", ["time", "y1", "y2"])
    count = len(INT2_SCHEDULE)
    edges = np.array([edge_time(INT2_FIRST + index) for index in range(count + 1)])

    # y2 just before each CLK edge, y1 late in the sampling phase that follows
    y2 = clock_samples(table["time"], table["y2"], edges - 2e-9)
    y1 = clock_samples(table["time"], table["y1"], edges[:-1] + PERIOD / 2 - 3e-9)
    gain, keep, offset = integrator_fit(y1, y2)
    print(f"  int2: offset {offset * 1e6:.1f} uV a clock", flush=True)
    return gain, keep


def trip_figures(folder, which):
    table = read_table(folder / f"trip_{which}.txt", ["time", "v(stb)", "u", "v(qp)", "v(qn)"])
    step = TRIP_STEP * (1.0 if which == "y1" else 0.5)
    return trip_points(table["time"], table["v(stb)"], table["u"], table["v(qp)"], table["v(qn)"], step)


def bridge_figures(folder, supply, vthn, vthp):
    probes = ["time", "v(clk)", "v(gpp)", "v(gnp)", "v(gpn)", "v(gnn)", "v(pvdd)", "v(pvss)"]
    table = read_table(folder / "bridge.txt", probes)
    edges = rising_crossings(table["time"], table["v(clk)"], supply / 2)
    if len(edges) != len(DECISION_SCHEDULE):
        raise MeasureError(f"{len(edges)} rising CLK edges in the bridge run, {len(DECISION_SCHEDULE)} expected")
    states = DECISION_SCHEDULE[DECISION_READ:]
    delays, dead = bridge_timing(table["time"], edges[DECISION_READ:], switch_drives(table, vthn, vthp), states)
    print("  bridge: decisions " + ", ".join(f"{value * 1e9:.2f}" for value in delays)
          + " ns, dead times " + ", ".join(f"{value * 1e9:.2f}" for value in dead) + " ns", flush=True)
    if min(dead) <= 0:
        raise MeasureError(f"the switches of a half-bridge overlap by {-min(dead) * 1e9:.2f} ns")
    return max(delays), min(dead)


def characterise(folder, header, netlist, corner):
    """Every loop-model parameter of int2, the quantizer and the bridge at one corner."""
    corner = checked_corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: missing, no such file")
    cpu = 0.0
    own_start = resource.getrusage(resource.RUSAGE_SELF)
    started = clock.time()

    # run the bridge and clkgen first, then the decks on clkgen's timing, three at a time
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_deck, folder, "bridge", bridge_deck(header, netlist, corner)),
                pool.submit(run_deck, folder, "clkgen", clkgen_deck(header, netlist, corner)),
                pool.submit(run_deck, folder, "switches", switch_deck(header, netlist, corner))]
        jobs[1].result()
        phases = read_table(folder / "clkgen.txt", ["time", "v(clk)"] + [f"v({name})" for name in PHASES])
        windows = phase_windows(phases["time"], phases["v(clk)"], {name: phases[f"v({name})"] for name in PHASES},
                                corner["vdd"])
        jobs += [pool.submit(run_deck, folder, name, deck) for name, deck in (
            ("trip_y1", trip_deck(header, netlist, corner, windows, "y1")),
            ("trip_y2", trip_deck(header, netlist, corner, windows, "y2")),
            ("int2", int2_deck(header, netlist, corner, windows)))]
        cpu += sum(job.result() for job in jobs)

    # read every record
    figures = {}
    figures["int2_gain"], figures["int2_keep"] = int2_figures(folder)
    figures["vq_y1_pos_v"], figures["vq_y1_neg_v"] = trip_figures(folder, "y1")
    figures["vq_y2_pos_v"], figures["vq_y2_neg_v"] = trip_figures(folder, "y2")
    nodes = [f"v({node}_{copy})" for copy in "ab" for node in ("gpp", "gnp", "gpn", "gnn", "hp", "hn")]
    static = read_single(folder / "switches.txt", nodes + ["v(hp_c)", "v(hn_c)", "v(pvdd_board)", "vthn", "vthp"])
    if not (0.05 < static["vthn"] < 1.0 and 0.05 < static["vthp"] < 1.0):
        raise MeasureError(f"implausible power switch thresholds {static['vthn']:.3f} V, {static['vthp']:.3f} V")
    figures["rp_ohm"], figures["rn_ohm"], figures["diode_v"], drops = switch_figures(static, corner["vdd"], LOAD_CURRENT)
    print(f"  switches: thresholds NMOS {static['vthn']:.3f} V, PMOS {static['vthp']:.3f} V, "
          f"drop past PVSS {drops[0]:.3f} V, past PVDD {drops[1]:.3f} V", flush=True)
    figures["decision_s"], figures["dead_s"] = bridge_figures(folder, corner["vdd"], static["vthn"], static["vthp"])

    # check every figure against its plausible range
    for key, (low, high) in PLAUSIBLE.items():
        value = figures[key]
        if not (math.isfinite(value) and low <= value <= high):
            raise MeasureError(f"{key} = {value:.6g} lies outside {low:g} to {high:g}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu += own.ru_utime + own.ru_stime - own_start.ru_utime - own_start.ru_stime
    print(f"  characterisation: {clock.time() - started:.0f} s, {cpu:.0f} s of CPU", flush=True)
    return {key: float(figures[key]) for key in KEYS}


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF"]
    missing = [name for name in names if name not in os.environ]
    if missing:
        print(f"char_loop: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"]) / "char_loop"
    corner = {"vdd": environment["SIGNOFF_VDD"], "temp": environment["SIGNOFF_TEMP"], "vref": environment["SIGNOFF_VREF"]}
    print(f"characterising int2, the quantizer and the bridge at {environment.get('SIGNOFF_CORNER', 'the corner')} "
          f"in {folder}", flush=True)
    try:
        figures = characterise(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], corner)
    except MeasureError as error:
        print(f"char_loop failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
