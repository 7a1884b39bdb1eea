"""Tests of the bridge measurements"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import bridge

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
VTH = 0.4


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def ramp(time, start, begin, end):
    """1 ns linear edge from begin to end starting at start (seconds)."""
    fraction = np.clip((time - start) / 1e-9, 0.0, 1.0)
    return begin + fraction * (end - begin)


def synthetic_nov(path, gap_p, gap_n, overlap_current=0.0, output_high=1.0, ground=0.0,
                  output_low=0.0, overlap_at=10e-9, drop=()):
    """HP goes 0 to +1 at 20 ns, HN 0 to -1 at 60 ns; the entering gate starts gap ns later.

    overlap_current adds a pulse of that height to both channel currents overlap_at after
    each change, with the output moving from output_low volts above PVSS to output_high
    times the supply. Every chip node (VDD, VSS, PVDD, PVSS, requests, gates and outputs)
    sits ground volts above node 0. Columns named in drop are left out.
    """
    time = np.linspace(0, 100e-9, 20001)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD + ground),
               "v(vss)": np.full_like(time, ground), "v(pvdd)": np.full_like(time, VDD + ground),
               "v(pvss)": np.full_like(time, ground)}
    for side, start, gap in (("p", 20e-9, gap_p), ("n", 60e-9, gap_n)):
        columns[f"v(h{side}on)"] = ground + ramp(time, start - 1e-9, 0.0, VDD)
        columns[f"v(gn{side})"] = ground + ramp(time, start, VDD, 0.0)
        columns[f"v(gp{side})"] = ground + ramp(time, start + gap * 1e-9, VDD, 0.0)
        columns[f"v(h{side})"] = ground + ramp(time, start + gap * 1e-9 + 0.5e-9, output_low,
                                               VDD * output_high)
        pulse = overlap_current * np.exp(-((time - start - overlap_at) / 0.2e-9) ** 2)
        columns[f"idp{side}"] = pulse
        columns[f"idn{side}"] = 2 * pulse
    write_table(path, {name: columns[name] for name in bridge.NOV_COLUMNS if name not in drop})


def synthetic_vth(path):
    write_table(path, {"vdd": np.array([0.0]), "vthn": np.array([VTH]),
                       "vthp": np.array([VTH])})


def run_nov(folder, runs, capsys, start="5n"):
    os.environ["SIGNOFF_DIR"] = str(folder)
    code = bridge.main(["nov", *runs, "--vth", "vth.txt", "--start", start])
    output = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    return code, {name: float(value) for name, value in figures.items()}, output.err


def expected_gap(gap, vthn=VTH, vthp=VTH, vdd=VDD):
    return gap + (vthn + vthp - vdd) / vdd


def test_dead_time_and_shoot_known_answer(tmp_path, capsys):
    print("synthetic run: 3 ns and 5 ns gaps, 500 uA overlap")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 5.0, overlap_current=500e-6, output_high=0.6)
    code, figures, _ = run_nov(tmp_path, ["a.txt"], capsys)
    assert code == 0
    assert figures["dead_ns"] == pytest.approx(expected_gap(3.0), abs=0.01)
    assert figures["shoot_ua"] == pytest.approx(500, rel=0.01)
    assert figures["vds_peak_v"] == pytest.approx(VDD, abs=0.01)
    assert figures["over_ns_per_clock"] == 0.0


def test_delay_known_answer(tmp_path, capsys):
    print("synthetic run: request and output edges 4.5 ns apart at mid-rail")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 3.0)
    code, figures, _ = run_nov(tmp_path, ["a.txt"], capsys)
    assert code == 0
    # request crosses mid-rail at start - 0.5 ns, output at start + 3 + 1 ns
    assert figures["delay_ns"] == pytest.approx(4.5, abs=0.01)


def test_overlap_reads_as_negative_gap(tmp_path, capsys):
    print("synthetic run: entering gate leads the leaving gate by 1 ns")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", -1.0, 3.0)
    code, figures, _ = run_nov(tmp_path, ["a.txt"], capsys)
    assert code == 0
    assert figures["dead_ns"] == pytest.approx(expected_gap(-1.0), abs=0.01)
    assert figures["dead_ns"] < 0


def test_reverse_current_is_not_shoot_through(tmp_path, capsys):
    print("synthetic run: overlap pulse while the output sits above PVDD")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 3.0, overlap_current=500e-6, output_high=1.5)
    code, figures, _ = run_nov(tmp_path, ["a.txt"], capsys)
    assert code == 0
    assert figures["shoot_ua"] < 1.0
    assert figures["vds_peak_v"] == pytest.approx(1.5 * VDD, abs=0.01)


def test_figures_follow_the_chip_ground(tmp_path, capsys):
    print("synthetic runs: 3 ns and 5 ns gaps with every chip node at 0 and at +60 mV")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 5.0, overlap_current=500e-6, output_high=0.6)
    synthetic_nov(tmp_path / "b.txt", 3.0, 5.0, overlap_current=500e-6, output_high=0.6, ground=0.06)
    code_ground, at_ground, _ = run_nov(tmp_path, ["a.txt"], capsys)
    code_lifted, lifted, _ = run_nov(tmp_path, ["b.txt"], capsys)
    assert code_ground == 0 and code_lifted == 0
    # an NMOS drive taken against node 0 would move the gap by 60 mV / 1.2 V/ns = 50 ps
    assert lifted["dead_ns"] == pytest.approx(expected_gap(3.0), abs=0.01)
    for name in ("dead_ns", "shoot_ua", "delay_ns", "vds_peak_v", "vgd_peak_v",
                 "mnp_vgs_peak_v", "driver_peak_v"):
        assert lifted[name] == pytest.approx(at_ground[name], abs=1e-3), name
    assert lifted["mnp_vds_peak_v"] == pytest.approx(0.6 * VDD, abs=0.01)
    assert lifted["driver_peak_v"] == pytest.approx(VDD, abs=0.01)


@pytest.mark.parametrize("output_low, expected", [(-0.03, 0.0), (0.03, 500.0)])
def test_nmos_current_signed_against_pvss(tmp_path, capsys, output_low, expected):
    print(f"synthetic run: overlap pulse with the output {output_low * 1e3:+.0f} mV from PVSS at +60 mV")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 3.0, overlap_current=500e-6, ground=0.06,
                  output_low=output_low, overlap_at=-10e-9)
    code, figures, _ = run_nov(tmp_path, ["a.txt"], capsys)
    assert code == 0
    # the output lies above node 0 in both cases, so only PVSS tells the two apart
    assert figures["shoot_ua"] == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("order", [("a.txt", "b.txt"), ("b.txt", "a.txt")])
def test_worst_of_runs_in_both_orders(tmp_path, capsys, order):
    print(f"synthetic runs in order {order}")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 5.0, overlap_current=50e-6, output_high=0.6)
    synthetic_nov(tmp_path / "b.txt", 4.0, 1.5, overlap_current=700e-6, output_high=0.6)
    code, figures, _ = run_nov(tmp_path, list(order), capsys)
    assert code == 0
    assert figures["dead_ns"] == pytest.approx(expected_gap(1.5), abs=0.01)
    assert figures["shoot_ua"] == pytest.approx(700, rel=0.01)


def test_missing_run_fails(tmp_path, capsys):
    print("missing run file")
    synthetic_vth(tmp_path / "vth.txt")
    code, figures, error = run_nov(tmp_path, ["absent.txt"], capsys)
    assert code != 0 and not figures
    assert "no such file" in error


@pytest.mark.parametrize("column", ["v(pvss)", "v(vdd)", "v(vss)"])
def test_missing_rail_fails(tmp_path, capsys, column):
    print(f"run file without {column}")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 3.0, drop=(column,))
    code, figures, error = run_nov(tmp_path, ["a.txt"], capsys)
    assert code != 0 and not figures
    assert column in error


def test_garbled_run_fails(tmp_path, capsys):
    print("garbled run file")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 3.0)
    text = (tmp_path / "a.txt").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "a.txt").write_text("\n".join(text) + "\n")
    code, figures, error = run_nov(tmp_path, ["a.txt"], capsys)
    assert code != 0 and not figures
    assert "unreadable" in error


def test_missing_column_fails(tmp_path, capsys):
    print("run file without the channel currents")
    synthetic_vth(tmp_path / "vth.txt")
    time = np.linspace(0, 1e-8, 11)
    write_table(tmp_path / "a.txt", {"time": time, "v(hp)": time})
    code, figures, error = run_nov(tmp_path, ["a.txt"], capsys)
    assert code != 0 and not figures
    assert "missing columns" in error


def test_run_without_state_change_fails(tmp_path, capsys):
    print("run that ends before any state change")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 3.0)
    code, figures, error = run_nov(tmp_path, ["a.txt"], capsys, start="90n")
    assert code != 0 and not figures


def synthetic_ron(path, r_plus, r_minus, pvss=0.0, drop=()):
    """+1 then -1 from 500 ns with 28 mA, PVDD at 1.08 V and PVSS at pvss above node 0."""
    time = np.linspace(0, 1e-6, 101)
    current = np.where(time < 0.5e-6, 28e-3, -28e-3)
    rail = 1.08
    share_high = 0.55
    drop_plus, drop_minus = 28e-3 * r_plus, 28e-3 * r_minus
    hp = np.where(time < 0.5e-6, rail - share_high * drop_plus, pvss + (1 - share_high) * drop_minus)
    hn = np.where(time < 0.5e-6, pvss + (1 - share_high) * drop_plus, rail - share_high * drop_minus)
    columns = {"time": time, "v(hp)": hp, "v(hn)": hn, "v(pvdd)": np.full_like(time, rail),
               "v(pvss)": np.full_like(time, pvss), "iload": current}
    write_table(path, {name: value for name, value in columns.items() if name not in drop})


def run_ron(folder, capsys, *samples):
    os.environ["SIGNOFF_DIR"] = str(folder)
    arguments = ["ron", "ron.txt"]
    for sample in samples:
        arguments += ["--sample", *sample]
    code = bridge.main(arguments)
    output = capsys.readouterr()
    found = re.search(r"path_ohm = (\S+)", output.out)
    return code, float(found.group(1)) if found else None, output.err


@pytest.mark.parametrize("values", [(1.4, 1.6), (1.6, 1.4)])
def test_path_resistance_worst_state(tmp_path, capsys, values):
    print(f"synthetic path resistance {values} ohm for +1 and -1")
    synthetic_ron(tmp_path / "ron.txt", *values)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    code = bridge.main(["ron", "ron.txt", "--sample", "400n", "1", "--sample", "900n", "-1"])
    output = capsys.readouterr().out
    assert code == 0
    assert float(re.search(r"path_ohm = (\S+)", output).group(1)) == pytest.approx(1.6, rel=1e-6)


@pytest.mark.parametrize("values", [(1.4, 1.6), (1.6, 1.4)])
def test_path_resistance_against_pvss(tmp_path, capsys, values):
    print(f"synthetic path resistance {values} ohm with PVSS at +20 mV")
    synthetic_ron(tmp_path / "ron.txt", *values, pvss=0.02)
    code, path_ohm, _ = run_ron(tmp_path, capsys, ("400n", "1"), ("900n", "-1"))
    assert code == 0
    # a drop taken to node 0 would read 20 mV / 28 mA = 0.71 ohm more
    assert path_ohm == pytest.approx(1.6, rel=1e-6)


def test_path_resistance_without_pvss_fails(tmp_path, capsys):
    print("path resistance from a run file without v(pvss)")
    synthetic_ron(tmp_path / "ron.txt", 1.4, 1.6, drop=("v(pvss)",))
    code, path_ohm, error = run_ron(tmp_path, capsys, ("400n", "1"))
    assert code != 0 and path_ohm is None
    assert "v(pvss)" in error


def test_path_resistance_wrong_state_fails(tmp_path, capsys):
    print("path resistance sampled in the wrong state")
    synthetic_ron(tmp_path / "ron.txt", 1.4, 1.6)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    code = bridge.main(["ron", "ron.txt", "--sample", "400n", "-1"])
    assert code != 0
    assert "path_ohm" not in capsys.readouterr().out


def test_path_resistance_garbled_argument_fails(tmp_path, capsys):
    print("path resistance with a garbled state")
    synthetic_ron(tmp_path / "ron.txt", 1.4, 1.6)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert bridge.main(["ron", "ron.txt", "--sample", "400n", "up"]) != 0


def run_case(tmp_path, deck):
    """Run a known-answer deck in ngspice with the kit's tt models."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    spiceinit = pdk / "libs.tech" / "ngspice" / ".spiceinit"
    models = pdk / "libs.tech" / "ngspice" / "models"
    assert spiceinit.is_file(), f"kit start-up file not found: {spiceinit}"
    assert shutil.which("ngspice"), "ngspice not found"

    # take the kit's osdi lines, resolved for this kit
    osdi = [line.replace("$PDK_ROOT", str(pdk.parent)).replace("$PDK", "ihp-sg13g2").replace("'", "")
            for line in spiceinit.read_text().splitlines() if line.startswith("osdi")]
    assert osdi, "no osdi lines in the kit's start-up file"
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\n" + "\n".join(osdi) + "\n")
    (tmp_path / "kit_tt.spice").write_text(
        f".lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n")
    shutil.copy(ROOT / "cells" / "hbridge.spice", tmp_path)
    shutil.copy(ROOT / "tests" / "cases" / deck, tmp_path)

    print(f"ngspice {deck}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    os.rename(tmp_path / "bridge_vth.txt", tmp_path / "vth.txt")
    return bridge.read_thresholds(str(tmp_path / "vth.txt"))


def test_case_overlapping_drive(tmp_path, capsys):
    run_case(tmp_path, "bridge_overlap.sp")
    code, figures, _ = run_nov(tmp_path, ["bridge_nov_case.txt"], capsys, start="50n")
    print(f"overlapping drive: {figures}")
    assert code == 0
    assert figures["shoot_ua"] > 1000
    assert figures["dead_ns"] < 0


def test_case_clean_drive(tmp_path, capsys):
    vthn, vthp = run_case(tmp_path, "bridge_clean.sp")
    code, figures, _ = run_nov(tmp_path, ["bridge_nov_case.txt"], capsys, start="50n")
    print(f"clean drive, 28 mA preset: {figures}")
    assert code == 0
    assert figures["shoot_ua"] < 5
    assert figures["dead_ns"] == pytest.approx(expected_gap(4.0, vthn, vthp), abs=0.05)


def overshoot_table(path, side, flat_ns, height=1.7):
    """HP or HN held at VDD with a trapezoid to height once a 20 ns clock (0.5 ns edges)."""
    time = np.linspace(0, 100e-9, 40001)
    columns = {name: np.zeros_like(time) for name in bridge.NOV_COLUMNS}
    columns["time"] = time
    columns["v(pvdd)"] = np.full_like(time, VDD)
    columns["v(vdd)"] = np.full_like(time, VDD)
    phase = (time % 20e-9) - 5e-9
    rise = np.clip(phase / 0.5e-9, 0.0, 1.0)
    fall = np.clip((phase - 0.5e-9 - flat_ns * 1e-9) / 0.5e-9, 0.0, 1.0)
    columns[f"v(h{side})"] = VDD + (height - VDD) * (rise - fall)
    columns[f"v(h{'n' if side == 'p' else 'p'})"] = np.zeros_like(time)
    # both switches of the overshooting half off, as in the dead time
    columns[f"v(gp{side})"] = np.full_like(time, VDD)
    write_table(path, {name: columns[name] for name in bridge.NOV_COLUMNS})
    return {name: columns[name] for name in bridge.NOV_COLUMNS}


def test_stress_known_answer(tmp_path):
    print("checking peak and time above 1.65 V of an output held 0.5 V past the rail for 2 ns a clock")
    table = overshoot_table(tmp_path / "a.txt", "p", 2.0)
    figures = bridge.stress_figures([("a.txt", table)], 0.0, 20e-9, 0.0, 1.65)
    assert figures["mnp_vds_peak_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["mnp_vgd_peak_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["mpp_vds_peak_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["mpp_vgd_peak_v"] == pytest.approx(0.5, abs=1e-6)
    # 2 ns flat and 0.05 ns of each edge above 1.65 V
    assert figures["mnp_over_ns"] == pytest.approx(2.1, abs=0.01)
    assert figures["mpp_over_ns"] == 0.0
    assert figures["vds_peak_v"] == pytest.approx(1.7, abs=1e-6)
    assert figures["over_ns_per_clock"] == pytest.approx(2.1, abs=0.01)


def test_driver_stress_against_its_own_rails(tmp_path):
    print("checking the drivers' stress with VSS at -50 mV and PVDD 150 mV above VDD")
    table = overshoot_table(tmp_path / "a.txt", "p", 2.0)
    table["v(vss)"] = np.full_like(table["time"], -0.05)
    table["v(pvdd)"] = np.full_like(table["time"], VDD + 0.15)
    figures = bridge.stress_figures([("a.txt", table)], 0.0, 20e-9, 0.0, 1.65)
    # GPP at VDD sees VDD + 50 mV to VSS, the other gates at 0 V see 1.2 V to VDD
    assert figures["driver_peak_v"] == pytest.approx(VDD + 0.05, abs=1e-6)
    assert figures["mpp_vgs_peak_v"] == pytest.approx(0.15, abs=1e-6)
    assert figures["mpn_vgs_peak_v"] == pytest.approx(VDD + 0.15, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stress_worst_in_both_orders(tmp_path, order):
    print(f"checking the worst run with runs in order {order}")
    runs = [("a.txt", overshoot_table(tmp_path / "a.txt", "p", 1.0, height=1.68)),
            ("b.txt", overshoot_table(tmp_path / "b.txt", "n", 3.0, height=1.8))]
    figures = bridge.stress_figures([runs[index] for index in order], 0.0, 20e-9, 0.0, 1.65)
    assert figures["mnn_vds_peak_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["mnp_vds_peak_v"] == pytest.approx(1.68, abs=1e-6)
    assert figures["vds_peak_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["mnn_over_ns"] == pytest.approx(3.0 + 2 * 0.5 * 0.15 / 0.6, abs=0.01)
    assert figures["mnp_over_ns"] == pytest.approx(1.0 + 2 * 0.5 * 0.03 / 0.48, abs=0.01)


def test_time_above_clock_split():
    print("checking that a pulse across a clock edge counts once in each clock")
    time = np.linspace(0, 40e-9, 4001)
    signal = np.where((time > 18e-9) & (time < 23e-9), 2.0, 0.0)
    worst = bridge.worst_clock_above(time, signal, 1.65, 20e-9, 0.0)
    assert worst == pytest.approx(3e-9, abs=0.05e-9)


def test_nonpositive_clock_fails(tmp_path, capsys):
    print("checking that a zero clock period fails")
    synthetic_vth(tmp_path / "vth.txt")
    synthetic_nov(tmp_path / "a.txt", 3.0, 3.0)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert bridge.main(["nov", "a.txt", "--vth", "vth.txt", "--start", "5n", "--clock", "0"]) != 0
