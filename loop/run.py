"""Whole-circuit loop transients in ngspice."""

import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError
from measure.average import read_columns

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 156.25e-9
RAMP = 1e-6
FIRST_EDGE = 1.25e-6
DATA_DELAY = 3e-9
EDGE = 1e-9
FULL_SCALE = 0.9
RECEIVER_OHM = 32.0
RECEIVER_HENRY = 1e-3
# the trim code that loop_dc solves at tt, for the runs at tt that do not trim
TYPICAL_CODE = 50

# parents of the leaf cells, in the order they nest
PARENTS = ["int1", "int2", "quant3", "demure_bridge"]

# probes saved from every run, in wrdata column order
PROBES = ["v(hp)", "v(hn)", "v(x1.y1p)", "v(x1.y1n)", "v(x1.y2p)", "v(x1.y2n)",
          "v(x1.xint1.xcore.sp)", "v(x1.xint1.xcore.sn)", "i(vsupply)", "i(vpower)"]


@dataclass
class Run:
    """One loop transient: a code a clock, the trim code, VDD, and what the run changes.

    power is PVDD (VDD where None). clock_delay moves every CLK edge later, and pause
    (clocks, seconds) stops CLK after that many clocks for that long. test holds
    (time, TEN, TS code) changes of the test pins, which start low. extra holds deck lines
    of measurement aids off the IP's supplies.
    """
    name: str
    codes: list
    trim: int
    supply: float
    temperature: float = None
    receiver: bool = True
    power: float = None
    clock_delay: float = 0.0
    pause: tuple = None
    test: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    extra: list = field(default_factory=list)
    data: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0

    def edge(self, index):
        """Time of rising CLK edge `index` of this run."""
        time = edge_time(index) + self.clock_delay
        if self.pause and index >= self.pause[0]:
            time += self.pause[1]
        return time

    def steady_clock(self):
        return self.clock_delay == 0.0 and not self.pause

    def saved(self):
        return PROBES + [probe for probe in self.probes if probe not in PROBES]


def stream(levels):
    """Three-level codes whose running mean follows the given level of each clock (first-order noise shaping)."""
    codes, error = [], 0.0
    for level in levels:
        if not -1.0 <= level <= 1.0:
            raise MeasureError(f"input level {level} is outside full scale")
        error += level
        code = 1 if error >= 0.5 else (-1 if error <= -0.5 else 0)
        error -= code
        codes.append(code)
    return codes


def codes_for(level, clocks):
    return stream([level] * clocks)


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def _pwl(levels, supply, edge=edge_time):
    """PWL points for a pin that takes a new level DATA_DELAY after each rising CLK edge."""
    return _steps([(edge(index) + DATA_DELAY, level) for index, level in enumerate(levels)], supply)


def _steps(changes, supply):
    """PWL points for a pin that starts low and takes each (time, level) with a 1 ns edge."""
    points, previous = ["0 0"], 0.0
    for start, level in changes:
        volts = supply if level else 0.0
        if volts != previous:
            points += [f"{start:.6e} {previous:g}", f"{start + EDGE:.6e} {volts:g}"]
            previous = volts
    return " ".join(points)


def _clock(run, supply):
    """CLK source: a pulse train, or PWL edges where the run delays or stops the clock."""
    if run.steady_clock():
        return f"VCLK clk_source 0 pulse(0 {supply:g} {FIRST_EDGE - EDGE / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"
    points = ["0 0"]
    for index in range(len(run.codes) + 1):
        rise = run.edge(index)
        fall = rise + PERIOD / 2
        points += [f"{rise - EDGE / 2:.6e} 0", f"{rise + EDGE / 2:.6e} {supply:g}",
                   f"{fall - EDGE / 2:.6e} {supply:g}", f"{fall + EDGE / 2:.6e} 0"]
    return f"VCLK clk_source 0 pwl({' '.join(points)})"


def deck(run, header, netlist, method):
    supply = run.supply
    power = supply if run.power is None else run.power
    d1 = [1 if code < 0 else 0 for code in run.codes]
    d0 = [1 if code != 0 else 0 for code in run.codes]
    stop = run.edge(len(run.codes)) + 2e-9
    trim_bits = [(run.trim >> bit) & 1 for bit in range(7)]
    lines = [f"* loop run {run.name}", f".include {header}"]
    if run.temperature is not None:
        lines.append(f".temp {run.temperature:g}")
    lines += [f".include {netlist}"] + [f".include {ROOT / 'cells' / (parent + '.spice')}" for parent in PARENTS]
    lines += [
        "",
        "* supplies ramp up before the clock starts",
        f"VSUPPLY vdd 0 pwl(0 0 {RAMP:g} {supply:g})",
        f"VPOWER pvdd 0 pwl(0 0 {RAMP:g} {power:g})",
        "IREF vdd ibias 10u",
        f"VVREF vref_source 0 pwl(0 0 {RAMP:g} {FULL_SCALE:g})",
        "RVREF vref_source vref 20",
        "",
        "* clock and stream through 200 ohm",
        _clock(run, supply),
        "RCLK clk_source clk 200",
        f"VD1 d1_source 0 pwl({_pwl(d1, supply, run.edge)})",
        "RD1 d1_source d1 200",
        f"VD0 d0_source 0 pwl({_pwl(d0, supply, run.edge)})",
        "RD0 d0_source d0 200",
        "",
        "* static pins",
    ]
    for bit, value in enumerate(trim_bits):
        lines.append(f"RTRIM{bit} {'vdd' if value else '0'} trim{bit} 200")
    if run.test:
        ten = [(time, enable) for time, enable, _ in run.test]
        ts1 = [(time, code < 0) for time, _, code in run.test]
        ts0 = [(time, code != 0) for time, _, code in run.test]
        for pin, changes in (("ten", ten), ("ts1", ts1), ("ts0", ts0)):
            lines += [f"V{pin.upper()} {pin}_source 0 pwl({_steps(changes, supply)})", f"R{pin.upper()} {pin}_source {pin} 200"]
    else:
        lines += ["RTEN 0 ten 200", "RTS1 0 ts1 200", "RTS0 0 ts0 200"]
    lines += ["CQ1 q1 0 100f", "CQ0 q0 0 100f", ""]
    # pad and ESD capacitance of each input pin; without it the pins are gate-only nodes on which
    # ngspice's timestep collapsed in about one run in five
    pins = ["clk", "d1", "d0", "vref", "ibias", "ten", "ts1", "ts0"] + [f"trim{bit}" for bit in range(7)]
    lines += [f"CPIN_{pin} {pin} 0 1p" for pin in pins] + [""]
    lines.append("X1 vdd 0 pvdd 0 clk vref ibias d1 d0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ten ts1 ts0 hp hn q1 q0 demure_bridge")
    if run.extra:
        lines += [""] + run.extra
    if run.receiver:
        lines += ["", "* receiver", f"RRECEIVER hp receiver_mid {RECEIVER_OHM:g}", f"LRECEIVER receiver_mid hn {RECEIVER_HENRY:g}", "RLOSS receiver_mid hn 200k"]
    lines += [
        "",
        f".options {method}",
        f".tran 0.5n {stop:.6e} 0 5n",
        ".control",
        f"save {' '.join(run.saved())}",
        "run",
        f"wrdata {run.name}.dat {' '.join(run.saved())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# one integration method and one set of tolerances for every loop run; a run that stops fails its
# bench (design note on loop transients stopping). KLU solves the circuit matrix: with the
# extracted core's coupling capacitors, a run took about 1.5 times as long with ngspice's
# default sparse solver (design note on the extracted core's simulation time).
METHOD = "klu method=gear reltol=1e-4"


def _ngspice(run, folder, header, netlist, method):
    path = folder / f"{run.name}.sp"
    path.write_text(deck(run, header, netlist, method))
    log = folder / f"{run.name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_seconds += usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0 or "simulation(s) aborted" in text or "timestep too small" in text.lower():
        raise MeasureError(f"ngspice stopped on {path}; see {log}")


def simulate_one(run, folder, header, netlist, method=METHOD):
    """Run one loop transient and read its probes; a run that stops raises MeasureError."""
    started = clock.time()
    print(f"  {run.name}: {len(run.codes)} clocks, code {run.trim}, {run.supply:g} V", flush=True)
    _ngspice(run, folder, header, netlist, method)
    probes = run.saved()
    time, columns = read_columns(folder / f"{run.name}.dat", len(probes))
    if time[-1] < run.edge(len(run.codes)):
        raise MeasureError(f"{run.name} ended at {time[-1]:g} s, before its last clock")
    run.data = dict(zip(probes, columns), time=time)
    print(f"  {run.name}: done in {clock.time() - started:.0f} s, {run.cpu_seconds:.0f} s of CPU", flush=True)
    return run


def simulate(runs, folder, workers=4):
    """Run every loop transient, at most `workers` at once, one ngspice thread each."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: simulate_one(run, folder, header, netlist), runs))


def run_bench(name, main):
    """Exit with main's status; a measurement or environment error fails the bench with its reason."""
    try:
        sys.exit(main())
    except (MeasureError, KeyError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
