"""Bridge timing, shoot-through, device stress and path resistance"""

import argparse
import os
import sys

import numpy as np

from measure import MeasureError, load_headed

NOV_COLUMNS = ["time", "v(hpon)", "v(hnon)", "v(gpp)", "v(gnp)", "v(gpn)", "v(gnn)",
               "v(hp)", "v(hn)", "v(vdd)", "v(vss)", "v(pvdd)", "v(pvss)",
               "idpp", "idnp", "idpn", "idnn"]
VTH_COLUMNS = ["vthn", "vthp"]
RON_COLUMNS = ["time", "v(hp)", "v(hn)", "v(pvdd)", "v(pvss)", "iload"]
GATES = ["v(gpp)", "v(gnp)", "v(gpn)", "v(gnn)"]


def read_table(path, columns, min_rows=2):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    header, data = load_headed(path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if data.shape[0] < min_rows or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"header has {len(header)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, header.index(name)] for name in columns}


def read_thresholds(path):
    table = read_table(path, VTH_COLUMNS, min_rows=1)
    vthn, vthp = float(table["vthn"][-1]), float(table["vthp"][-1])
    if not (0.05 < vthn < 1.0 and 0.05 < vthp < 1.0):
        raise MeasureError(f"{path}: implausible thresholds {vthn:.3f} V, {vthp:.3f} V")
    return vthn, vthp


def crossings(time, signal, level):
    """Times where signal crosses level, with +1 for rising and -1 for falling."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
        result.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return result


def time_above(time, signal, level):
    """Time that the linearly interpolated signal spends above level, in seconds."""
    before, after = signal[:-1] - level, signal[1:] - level
    step = np.diff(time)
    both = (before > 0) & (after > 0)
    one = (before > 0) != (after > 0)
    upper = np.where(before > 0, before, after)
    share = np.divide(upper, np.abs(after - before), out=np.zeros_like(upper), where=one)
    return float(np.sum(step[both]) + np.sum(step[one] * share[one]))


def worst_clock_above(time, signal, level, clock, phase):
    """Longest time above level within one clock period, periods starting at phase + k clock."""
    first = np.ceil((time[0] - phase) / clock)
    edges = phase + clock * np.arange(first, np.floor((time[-1] - phase) / clock) + 1)
    grid = np.union1d(time, edges)
    values = np.interp(grid, time, signal)
    bounds = np.concatenate(([time[0]], edges, [time[-1]]))
    worst = 0.0
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = (grid >= begin) & (grid <= end)
        if np.count_nonzero(inside) >= 2:
            worst = max(worst, time_above(grid[inside], values[inside], level))
    return worst


def gaps(time, leave_drive, enter_drive):
    """Gaps from one switch leaving conduction to the other entering, in seconds.

    Drives are gate overdrives (positive when on). Overlap reads as a negative gap.
    """
    leaving = [t for t, sense in crossings(time, leave_drive, 0.0) if sense < 0]
    result = []
    for t_enter, sense in crossings(time, enter_drive, 0.0):
        if sense < 0:
            continue
        if np.interp(t_enter, time, leave_drive) > 0:
            later = [t for t in leaving if t > t_enter]
            if later:
                result.append(t_enter - later[0])
            else:
                result.append(t_enter - time[-1])
            continue
        earlier = [t for t in leaving if t <= t_enter]
        if earlier:
            result.append(t_enter - earlier[-1])
    return result


def half_bridges(table):
    """Per half-bridge: output, PMOS gate, NMOS gate, PMOS and NMOS channel currents."""
    return [("hp", table["v(hpon)"], table["v(hp)"], table["v(gpp)"], table["v(gnp)"],
             table["idpp"], table["idnp"]),
            ("hn", table["v(hnon)"], table["v(hn)"], table["v(gpn)"], table["v(gnn)"],
             table["idpn"], table["idnn"])]


def nov_figures(tables, vthn, vthp, start):
    """Dead time, shoot-through and request-to-output delay, worst over runs.

    Every voltage is taken against the chip's own rails, which bounce on their package pins.
    The PSP channel current ids is a magnitude without charge or junction terms, so it is
    signed here by the voltage across the channel: forward is PVDD to the output for the
    PMOS and the output to PVSS for the NMOS.
    """
    dead, shoot, delay = [], [], []
    for name, table in tables:
        keep = window(name, table, start)
        time = table["time"][keep]
        pvdd, pvss = table["v(pvdd)"][keep], table["v(pvss)"][keep]
        logic_middle = 0.5 * (table["v(vdd)"][keep] + table["v(vss)"][keep])
        power_middle = 0.5 * (pvdd + pvss)
        for side, request, out, gate_p, gate_n, ids_p, ids_n in half_bridges(table):
            request, out = request[keep], out[keep]
            gate_p, gate_n, ids_p, ids_n = gate_p[keep], gate_n[keep], ids_p[keep], ids_n[keep]

            # gate overdrive, positive while the switch conducts
            drive_p = (pvdd - gate_p) - vthp
            drive_n = (gate_n - pvss) - vthn
            half_gaps = gaps(time, drive_p, drive_n) + gaps(time, drive_n, drive_p)
            if not half_gaps:
                raise MeasureError(f"{name}: {side} half-bridge never changed state")
            dead.extend(half_gaps)

            # forward channel currents, the smaller one clipped at zero
            forward_p = np.abs(ids_p) * np.sign(pvdd - out)
            forward_n = np.abs(ids_n) * np.sign(out - pvss)
            shoot.append(float(np.max(np.clip(np.minimum(forward_p, forward_n), 0.0, None))))

            # request to output, each crossing the middle of its own rails
            outputs = crossings(time, out - power_middle, 0.0)
            for t_request, sense in crossings(time, request - logic_middle, 0.0):
                follow = [t for t, s in outputs if t > t_request and s == sense]
                if not follow:
                    raise MeasureError(f"{name}: {side} did not follow the request at "
                                       f"{t_request * 1e9:.1f} ns")
                delay.append(follow[0] - t_request)
    if not delay:
        raise MeasureError("no state change requested after the start time")
    return {"dead_ns": min(dead) * 1e9, "shoot_ua": max(shoot) * 1e6,
            "delay_ns": max(delay) * 1e9}


def window(name, table, start):
    keep = table["time"] >= start
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"{name}: no samples after {start * 1e9:g} ns")
    return keep


def device_stress(table, keep):
    """|Vds|, |Vgd| and |Vgs| of each power device, the NMOS against PVSS."""
    pvdd, pvss = table["v(pvdd)"][keep], table["v(pvss)"][keep]
    stress = {}
    for side, out_name in (("p", "v(hp)"), ("n", "v(hn)")):
        out = table[out_name][keep]
        gate_p, gate_n = table[f"v(gp{side})"][keep], table[f"v(gn{side})"][keep]
        stress[f"mp{side}"] = (np.abs(pvdd - out), np.abs(gate_p - out), np.abs(pvdd - gate_p))
        stress[f"mn{side}"] = (np.abs(out - pvss), np.abs(gate_n - out), np.abs(gate_n - pvss))
    return stress


def stress_figures(tables, start, clock, phase, rating):
    """Peak |Vds|, |Vgd| and |Vgs| of every power device, and the worst clock's time above the rating.

    The drivers' last stages see each power gate against VDD and VSS, so their peak and
    time above the rating come from the gate nodes and the drivers' own rails.
    """
    figures = {}
    for name, table in tables:
        keep = window(name, table, start)
        time = table["time"][keep]
        vdd, vss = table["v(vdd)"][keep], table["v(vss)"][keep]
        groups = device_stress(table, keep)
        groups["driver"] = tuple(np.maximum(np.abs(vdd - table[gate][keep]), np.abs(table[gate][keep] - vss))
                                 for gate in GATES)
        for device, parts in groups.items():
            found = {"peak_v": float(max(np.max(part) for part in parts)),
                     "over_ns": 1e9 * worst_clock_above(time, np.max(parts, axis=0), rating, clock, phase)}
            if device != "driver":
                found.update(vds_peak_v=float(np.max(parts[0])), vgd_peak_v=float(np.max(parts[1])),
                             vgs_peak_v=float(np.max(parts[2])))
            for key, value in found.items():
                figure = f"{device}_{key}"
                figures[figure] = max(figures.get(figure, value), value)
    power = ["mpp", "mnp", "mpn", "mnn"]
    figures["vds_peak_v"] = max(figures[f"{device}_vds_peak_v"] for device in power)
    figures["vgd_peak_v"] = max(figures[f"{device}_vgd_peak_v"] for device in power)
    figures["over_ns_per_clock"] = max(figures[f"{device}_over_ns"] for device in power + ["driver"])
    return figures


def ron_figures(table, samples, current):
    """Path resistance from the PVDD pin to the PVSS pin at the sample times, without the
    package; each sample names the state it expects."""
    result = []
    for t_sample, state in samples:
        if not table["time"][0] <= t_sample <= table["time"][-1]:
            raise MeasureError(f"sample time {t_sample * 1e9:g} ns outside the run")
        at = {key: float(np.interp(t_sample, table["time"], table[key])) for key in RON_COLUMNS}
        load = abs(at["iload"])
        if load < 0.5 * current:
            raise MeasureError(f"load current {load * 1e3:.2f} mA at {t_sample * 1e9:g} ns")
        high, low = ("v(hp)", "v(hn)") if state > 0 else ("v(hn)", "v(hp)")
        if at[high] < at[low]:
            raise MeasureError(f"bridge not in state {state:+d} at {t_sample * 1e9:g} ns")
        result.append(((at["v(pvdd)"] - at[high]) + (at[low] - at["v(pvss)"])) / load)
    return {"path_ohm": max(result)}


def parse_value(text):
    """Number with an optional SPICE scale suffix (p, n, u, m)."""
    units = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text and text[-1] in units:
            return float(text[:-1]) * units[text[-1]]
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None


def parse_state(text):
    if text.strip() not in ("1", "+1", "-1"):
        raise MeasureError(f"state must be +1 or -1, not {text!r}")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.bridge")
    sub = parser.add_subparsers(dest="bench", required=True)
    nov = sub.add_parser("nov", help="dead time, shoot-through, delay and device stress")
    nov.add_argument("runs", nargs="+", help="wrdata files of the transient runs")
    nov.add_argument("--vth", required=True, help="wrdata file of the threshold replica")
    nov.add_argument("--start", default="150n", help="ignore the supply ramp before this time")
    nov.add_argument("--clock", default="156.25n", help="clock period")
    nov.add_argument("--phase", default="40n", help="start of the first clock period")
    nov.add_argument("--rating", default="1.65", help="lv device voltage rating")
    ron = sub.add_parser("ron", help="path resistance in forced states")
    ron.add_argument("run", help="wrdata file of the transient run")
    ron.add_argument("--sample", nargs=2, action="append", required=True,
                     metavar=("TIME", "STATE"), help="sample time and expected state (+1 or -1)")
    ron.add_argument("--current", default="28m", help="nominal load current")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if args.bench == "nov":
            vthn, vthp = read_thresholds(os.path.join(folder, args.vth))
            print(f"thresholds: NMOS {vthn:.3f} V, PMOS {vthp:.3f} V", file=sys.stderr)
            tables = [(run, read_table(os.path.join(folder, run), NOV_COLUMNS)) for run in args.runs]
            start, clock = parse_value(args.start), parse_value(args.clock)
            if clock <= 0:
                raise MeasureError(f"clock period must be positive, not {args.clock}")
            figures = nov_figures(tables, vthn, vthp, start)
            figures.update(stress_figures(tables, start, clock, parse_value(args.phase),
                                          parse_value(args.rating)))
        else:
            table = read_table(os.path.join(folder, args.run), RON_COLUMNS)
            samples = [(parse_value(t), parse_state(s)) for t, s in args.sample]
            figures = ron_figures(table, samples, parse_value(args.current))
    except MeasureError as error:
        print(f"measure.bridge: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
