"""Bridge timing, shoot-through and path resistance"""

import argparse
import os
import sys

import numpy as np

from measure import MeasureError

NOV_COLUMNS = ["time", "v(hpon)", "v(hnon)", "v(gpp)", "v(gnp)", "v(gpn)", "v(gnn)",
               "v(hp)", "v(hn)", "v(pvdd)", "idpp", "idnp", "idpn", "idnn"]
VTH_COLUMNS = ["vthn", "vthp"]
RON_COLUMNS = ["time", "v(hp)", "v(hn)", "v(pvdd)", "iload"]


def read_table(path, columns, min_rows=2):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable numbers ({error})") from None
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
    """Dead time, shoot-through, off-switch Vds and request-to-output delay, worst over runs.

    The PSP channel current ids is a magnitude without charge or junction terms, so it is
    signed here by the voltage across the channel: forward is PVDD to the output for the
    PMOS and the output to PVSS (ground) for the NMOS.
    """
    dead, shoot, vds, delay = [], [], [], []
    for name, table in tables:
        keep = table["time"] >= start
        if np.count_nonzero(keep) < 10:
            raise MeasureError(f"{name}: no samples after {start * 1e9:g} ns")
        time = table["time"][keep]
        pvdd = table["v(pvdd)"][keep]
        for side, request, out, gate_p, gate_n, ids_p, ids_n in half_bridges(table):
            request, out = request[keep], out[keep]
            gate_p, gate_n, ids_p, ids_n = gate_p[keep], gate_n[keep], ids_p[keep], ids_n[keep]

            # gate overdrive, positive while the switch conducts
            drive_p = (pvdd - gate_p) - vthp
            drive_n = gate_n - vthn
            half_gaps = gaps(time, drive_p, drive_n) + gaps(time, drive_n, drive_p)
            if not half_gaps:
                raise MeasureError(f"{name}: {side} half-bridge never changed state")
            dead.extend(half_gaps)

            # forward channel currents, the smaller one clipped at zero
            forward_p = np.abs(ids_p) * np.sign(pvdd - out)
            forward_n = np.abs(ids_n) * np.sign(out)
            shoot.append(float(np.max(np.clip(np.minimum(forward_p, forward_n), 0.0, None))))

            # off switch drain-source voltage
            vds.append(float(np.max(np.maximum(pvdd - out, out))))

            # request to mid-rail crossing
            middle = 0.5 * pvdd[-1]
            outputs = crossings(time, out, middle)
            for t_request, sense in crossings(time, request, middle):
                follow = [t for t, s in outputs if t > t_request and s == sense]
                if not follow:
                    raise MeasureError(f"{name}: {side} did not follow the request at "
                                       f"{t_request * 1e9:.1f} ns")
                delay.append(follow[0] - t_request)
    if not delay:
        raise MeasureError("no state change requested after the start time")
    return {"dead_ns": min(dead) * 1e9, "shoot_ua": max(shoot) * 1e6,
            "vds_peak_v": max(vds), "delay_ns": max(delay) * 1e9}


def ron_figures(table, samples, current):
    """Path resistance at the sample times; each sample names the state it expects."""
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
        result.append((at["v(pvdd)"] - at[high] + at[low]) / load)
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
    nov = sub.add_parser("nov", help="dead time, shoot-through, Vds peak and delay")
    nov.add_argument("runs", nargs="+", help="wrdata files of the transient runs")
    nov.add_argument("--vth", required=True, help="wrdata file of the threshold replica")
    nov.add_argument("--start", default="150n", help="ignore the supply ramp before this time")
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
            figures = nov_figures(tables, vthn, vthp, parse_value(args.start))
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
