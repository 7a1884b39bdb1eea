import math

import numpy as np
import pytest

from measure import MeasureError
from model.char_int1 import (bypass_levels, cancel_ratio, capacitors, chord_resistance, fit_white_flicker, instance,
                             integrate_spectrum, lag_time_constant, mismatch_header, pn_sigma, printed_values,
                             sampling_network, subckt_body, switched_balance, worst_sample,
                             worst_signed)

BAND = np.geomspace(20.0, 20e3, 61)


def test_integral_of_white_and_flicker():
    assert integrate_spectrum(BAND, np.full(BAND.size, 1e-14), 20.0, 20e3) == pytest.approx(1e-14 * 19980, rel=1e-12)
    assert integrate_spectrum(BAND, 4e-11 / BAND, 20.0, 20e3) == pytest.approx(4e-11 * math.log(1000), rel=1e-12)
    both = integrate_spectrum(BAND, 1e-14 + 4e-11 / BAND, 20.0, 20e3)
    assert both == pytest.approx(1e-14 * 19980 + 4e-11 * math.log(1000), rel=2e-3)


def test_integral_of_a_single_pole_is_its_noise_bandwidth():
    frequency = np.geomspace(1e3, 1e12, 181)
    corner = 2e8
    total = integrate_spectrum(frequency, 1e-17 / (1 + (frequency / corner) ** 2), 1e3, 1e12)
    assert total == pytest.approx(1e-17 * corner * math.pi / 2, rel=2e-3)


def test_integral_rejects_bad_spectra():
    with pytest.raises(MeasureError):
        integrate_spectrum(BAND, np.full(BAND.size, 1e-14), 10.0, 20e3)
    with pytest.raises(MeasureError):
        integrate_spectrum(BAND, np.full(BAND.size, 1e-14), 20.0, 15e3)
    with pytest.raises(MeasureError):
        integrate_spectrum(BAND[::-1], np.full(BAND.size, 1e-14), 20.0, 20e3)
    garbled = np.full(BAND.size, 1e-14)
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        integrate_spectrum(BAND, garbled, 20.0, 20e3)
    with pytest.raises(MeasureError):
        integrate_spectrum(BAND, -np.full(BAND.size, 1e-14), 20.0, 20e3)


def test_fit_recovers_white_and_flicker():
    white, flicker = fit_white_flicker(BAND, 1.1e-14 + 4.3e-11 / BAND)
    assert white == pytest.approx(1.1e-14, rel=1e-9)
    assert flicker == pytest.approx(4.3e-11, rel=1e-9)


def test_fit_rejects_other_shapes_and_bad_input():
    with pytest.raises(MeasureError):
        fit_white_flicker(BAND, 1e-14 + 1e-18 * BAND)
    with pytest.raises(MeasureError):
        fit_white_flicker(BAND, 1e-14 + 1e-6 / BAND ** 2)
    with pytest.raises(MeasureError):
        fit_white_flicker(BAND[:-1], 1e-14 + 4e-11 / BAND)
    with pytest.raises(MeasureError):
        fit_white_flicker(BAND[:3], 1e-14 + 4e-11 / BAND[:3])


def test_lag_from_phase():
    tau = 11e-9
    phase = -math.atan(2 * math.pi * 1e5 * tau)
    assert lag_time_constant(1e5, phase) == pytest.approx(tau, rel=1e-12)
    assert lag_time_constant(2e5, phase) == pytest.approx(tau / 2, rel=1e-12)
    with pytest.raises(MeasureError):
        lag_time_constant(1e5, -phase)
    with pytest.raises(MeasureError):
        lag_time_constant(1e5, -math.pi / 2)
    with pytest.raises(MeasureError):
        lag_time_constant(0.0, phase)
    with pytest.raises(MeasureError):
        lag_time_constant(1e5, float("nan"))


def test_worst_signed_keeps_the_sign_in_either_order():
    assert worst_signed([0.001, -0.003, 0.002]) == -0.003
    assert worst_signed([-0.001, 0.003, -0.002]) == 0.003
    assert worst_signed([0.002, -0.001]) == 0.002
    assert worst_signed([-0.001, 0.002][::-1]) == 0.002
    with pytest.raises(MeasureError):
        worst_signed([])
    with pytest.raises(MeasureError):
        worst_signed([0.001, float("nan")])


def test_chord_resistance():
    near = 0.35
    assert chord_resistance(0.0, 1.2, -near / 156e3, (1.2 - near) / 156e3) == pytest.approx(156e3, rel=1e-12)
    with pytest.raises(MeasureError):
        chord_resistance(0.0, 1.2, (1.2 - near) / 156e3, -near / 156e3)
    with pytest.raises(MeasureError):
        chord_resistance(0.0, 1.2, float("nan"), 1e-6)


def test_switched_balance_gives_the_designed_level():
    rf = 156.25e3
    supply, reference = 1.2, 0.9
    conductance = 1 / rf + 1 / (2 * rf) + 1 / (2 * rf)
    level = switched_balance(conductance, supply / 4, 1e-12, reference)
    assert level == pytest.approx((supply / 2 + reference / 2) / 3, rel=1e-3)
    assert switched_balance(conductance, supply / 4, 2e-12, reference) > level + 0.01
    with pytest.raises(MeasureError):
        switched_balance(0.0, supply / 4, 1e-12, reference)


def test_bypass_levels_follow_the_inverted_code():
    assert bypass_levels(54, 1.2) == [1.2, 0.0, 0.0, 1.2, 0.0, 0.0, 1.2]
    assert bypass_levels(0, 1.2) == [1.2] * 7
    with pytest.raises(MeasureError):
        bypass_levels(128, 1.2)
    with pytest.raises(MeasureError):
        bypass_levels(5.0, 1.2)


def test_printed_values():
    text = "Circuit: x\nrf_lo = -2.2e-06\nrf_hi = 5.4e-06\nrf_pn = 1e-3\nrf_pn = -2e-3\n"
    assert printed_values(text, ["rf_lo", "rf_hi"]) == {"rf_lo": -2.2e-06, "rf_hi": 5.4e-06}
    assert printed_values(text, ["rf_pn"], count=2) == {"rf_pn": [1e-3, -2e-3]}
    with pytest.raises(MeasureError):
        printed_values(text, ["rf_pn"], count=3)
    with pytest.raises(MeasureError):
        printed_values(text, ["rg"])
    with pytest.raises(MeasureError):
        printed_values("rg = nan\n", ["rg"])


CORE = """* core
.subckt int1_core HP HN Y1P Y1N FBP FBN VSS
XCIP SP FBP cap_cmim w=73u l=73u
XCIN SN FBN cap_cmim w=73u l=73u
XCPA TP LPA cap_cmim w=18.26u
+ l=18.26u
XCPB TP LPB cap_cmim w=18.26u l=18.26u
XCNA TN LNA cap_cmim w=18.26u l=18.26u
XCNB TN LNB cap_cmim w=18.26u l=18.26u
XS2TP TP P2E SP VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends int1_core
"""


def test_capacitors_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    devices = [instance(statement) for statement in subckt_body(netlist, "int1_core")]
    found = capacitors(devices)
    assert [name for name, _, _ in found["cs1_p"]] == ["XCPA", "XCPB"]
    assert found["cs1_p"][0][2] == "w=18.26u l=18.26u"
    assert [name for name, _, _ in found["ci1_n"]] == ["XCIN"]
    assert [device[0] for device in sampling_network(devices, "p")] == ["XCPA", "XCPB", "XS2TP"]
    assert [device[0] for device in sampling_network(devices, "n")] == ["XCNA", "XCNB"]

    netlist.write_text(CORE.replace("XS2TP TP P2E SP", "XS2TP TP P2E net_2"))
    devices = [instance(statement) for statement in subckt_body(netlist, "int1_core")]
    with pytest.raises(MeasureError):
        sampling_network(devices, "p")
    netlist.write_text(CORE.replace("XCIP SP FBP", "XCIP net_1 FBP"))
    devices = [instance(statement) for statement in subckt_body(netlist, "int1_core")]
    with pytest.raises(MeasureError):
        capacitors(devices)
    netlist.write_text(CORE.replace(".ends int1_core\n", ""))
    with pytest.raises(MeasureError):
        subckt_body(netlist, "int1_core")


def test_mismatch_header(tmp_path):
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ"}
    lines = ["* tt"]
    for kind, section in sections.items():
        library = tmp_path / f"corner{kind}.lib"
        library.write_text(f".LIB {section}\n.ENDL {section}\n.LIB {section}_mismatch\n.ENDL {section}_mismatch\n")
        lines.append(f".lib {library} {section}")
    lines += [f".lib {tmp_path / 'cornerDIO.lib'} dio_tt", ".option seed=1 ", ".temp 27", ".param vdd=1.2"]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    text = mismatch_header(header)
    assert text.count("_mismatch\n") == 5
    assert "dio_tt\n" in text and "seed" not in text and ".param vdd=1.2" in text

    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.ENDL cap_typ\n")
    with pytest.raises(MeasureError):
        mismatch_header(header)
    with pytest.raises(MeasureError):
        mismatch_header(tmp_path / "absent.spice")


def test_worst_sample_takes_rf_against_cancel_in_either_order():
    samples = {"rf_pn": [0.002, -0.001, 0.001], "cancel_pn": [0.002, 0.003, -0.001], "cs1_pn": [0.0, 0.001, 0.0]}
    assert worst_sample(samples) == 1
    reversed_samples = {name: values[::-1] for name, values in samples.items()}
    assert worst_sample(reversed_samples) == 1
    with pytest.raises(MeasureError):
        worst_sample({"rf_pn": [0.001], "cancel_pn": [0.001], "cs1_pn": []})


def test_cancel_ratio_at_both_cx_levels():
    rf, near = 155e3, 0.35
    cancel = 2 * rf * 1.01
    assert cancel_ratio(1.2, near, (1.2 - near) / rf, (1.2 - near) / cancel) == pytest.approx(1.01, rel=1e-12)
    assert cancel_ratio(0.0, near, -near / rf, -near / cancel) == pytest.approx(1.01, rel=1e-12)
    assert cancel_ratio(0.0, near, -near / rf, -near / rf) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(MeasureError):
        cancel_ratio(0.0, near, near / rf, -near / cancel)
    with pytest.raises(MeasureError):
        cancel_ratio(near, near, 1e-6, 1e-6)
    with pytest.raises(MeasureError):
        cancel_ratio(1.2, near, float("nan"), 1e-6)


def test_pn_sigma():
    assert pn_sigma([0.001, -0.001, 0.001, -0.001]) == pytest.approx(0.001 * (4 / 3) ** 0.5, rel=1e-12)
    assert pn_sigma([0.002, 0.0]) == pn_sigma([0.0, 0.002]) == pytest.approx(0.002 / 2 ** 0.5, rel=1e-12)
    with pytest.raises(MeasureError):
        pn_sigma([0.001])
    with pytest.raises(MeasureError):
        pn_sigma([0.001, float("nan")])
