"""First integrator characterisation for the loop model."""

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError, load_headed
from measure.loopgain import combine, crossing, read_wrdata

PERIOD = 156.25e-9
WORKERS = 3
SEEDS = range(1, 41)
CODES = 127
BAND = (20.0, 20e3)
BRIDGE_OHM = 1.5

# The cancel resistor is twice RF, so the summing nodes' common-mode current does not
# depend on the share of zeros in the bridge's output; half is taken for the average levels.
ZERO_SHARE = 0.5

# near-end current of RF and of the cancel resistor for their lags, two frequencies to show
# that each is first order
DELAY_FREQUENCIES = (100e3, 200e3)

# CS1's sampled noise is integrated from well below to well above its switches' corner
SAMPLED_RANGE = (1e3, 1e12)

# ota1 held in each phase with y1 at its common mode and at the integrator's swing (mV a side)
GAIN_PHASES = (2, 1)
GAIN_SIDES_MV = (0, 150, -150)

# the bias cell's devices that feed IB1 and VCM, placed in the benches as ota1_ac places them
BIAS_DEVICES = [
    "IREF vdd ibias 10u",
    "XMNREF ibias ibias 0 0 sg13_lv_nmos w=8u l=2u ng=4",
    "XMNPD pd ibias 0 0 sg13_lv_nmos w=8u l=2u ng=4",
    "XMPPD pd pd vdd vdd sg13_lv_pmos w=16u l=2u ng=4",
    "XMP1 ib1 pd vdd vdd sg13_lv_pmos w=16u l=2u ng=4",
    "XRTOP vdd vcm 0 rhigh w=0.5u l=80u",
    "XRBOT vcm 0 0 rhigh w=0.5u l=80u",
]

# plausible ranges, to catch a deck that ran but measured the wrong thing
LIMITS = {
    "cs1_f": (0.5e-12, 2e-12),
    "ci1_f": (4e-12, 16e-12),
    "rf_ohm": (80e3, 300e3),
    "rcancel_ohm": (160e3, 600e3),
    "rvss_ohm": (160e3, 600e3),
    "rf_delay_s": (1e-12, 1e-6),
    "cancel_delay_s": (1e-12, 1e-6),
    "sum_cm_v": (0.1, 0.6),
    "ota1_gain": (10.0, 1e6),
    "ota1_ugb_hz": (1e6, 3e9),
    "ota1_offset_v": (-0.05, 0.05),
    "noise_white_v2hz": (1e-20, 1e-12),
    "noise_flicker_v2": (0.0, 1e-8),
    "noise_inband_v": (1e-7, 1e-3),
    "ktc_v2": (1e-10, 1e-6),
    "rf_pn": (-0.05, 0.05),
    "cancel_pn": (-0.05, 0.05),
    "cs1_pn": (-0.05, 0.05),
}


# numerical helpers

def _spectrum(frequency, density, name):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError(f"{name}: frequency and density must be equal vectors of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError(f"{name}: spectrum is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise MeasureError(f"{name}: density must be positive")
    return frequency, density


def integrate_spectrum(frequency, density, low, high):
    """Integral of a density from low to high, each interval taken as a power law between its points."""
    frequency, density = _spectrum(frequency, density, "integral")
    if not (frequency[0] <= low < high <= frequency[-1]) or \
            not (np.isclose(frequency, low, rtol=1e-9).any() and np.isclose(frequency, high, rtol=1e-9).any()):
        raise MeasureError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz has no points "
                           f"at both band edges {low:g} and {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, s = frequency[inside], density[inside]
    ratio = f[1:] / f[:-1]
    slope = np.log(s[1:] / s[:-1]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    parts = np.where(flat, s[:-1] * f[:-1] * np.log(ratio), s[:-1] * f[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(parts))


def fit_white_flicker(frequency, density):
    """White level and flicker coefficient K of density = white + K / f, fitted in relative error."""
    frequency, density = _spectrum(frequency, density, "white and 1/f fit")
    if frequency.size < 4:
        raise MeasureError("white and 1/f fit: fewer than four points")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    model = white + flicker / frequency
    misfit = float(np.max(np.abs(model / density - 1)))
    if white <= 0 or flicker < 0 or misfit > 0.25:
        raise MeasureError(f"the spectrum is not white plus 1/f (white {white:.3g}, K {flicker:.3g}, "
                           f"worst misfit {100 * misfit:.0f}%)")
    return float(white), float(flicker)


def lag_time_constant(frequency, phase):
    """Time constant of a first-order lag from its phase in radians (negative for a lag) at frequency."""
    if not (math.isfinite(frequency) and math.isfinite(phase)) or frequency <= 0:
        raise MeasureError(f"phase {phase!r} at {frequency!r} Hz is not a measurement")
    if not -math.pi / 2 < phase < 0:
        raise MeasureError(f"phase {math.degrees(phase):.4g} degrees is not a lag below 90 degrees")
    return -math.tan(phase) / (2 * math.pi * frequency)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no samples to pick the worst from")
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasureError(f"a sample is not a finite number: {values}")
    return max(values, key=abs)


def worst_sample(samples):
    """Index of the sample whose RF and cancel mismatch differ most.

    The bridge's common mode through RF and CX's step through the cancel pair take turns with |Q|, so
    a side's error current follows |Q| times the difference of the two mismatches, which the loop
    turns into even harmonics. CS1's mismatch moves every code's charge alike and only offsets.
    """
    difference = [rf - cancel for rf, cancel in zip(samples["rf_pn"], samples["cancel_pn"])]
    if len(difference) != len(samples["cs1_pn"]):
        raise MeasureError("the mismatch samples are not of equal count")
    worst = worst_signed(difference)
    return difference.index(worst)


def chord_resistance(far_low, far_high, current_low, current_high):
    """Resistance of the chord between two far-end levels, from the currents that each drives."""
    values = (far_low, far_high, current_low, current_high)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"resistor currents are not finite: {values}")
    if far_high <= far_low or current_high <= current_low:
        raise MeasureError(f"the current {current_low:g} to {current_high:g} A does not rise with the "
                           f"far end from {far_low:g} to {far_high:g} V")
    return (far_high - far_low) / (current_high - current_low)


def cancel_ratio(far, near, rf_current, cancel_current):
    """Cancel resistor over 2 x RF, each from one far-end level to the summing node."""
    values = (far, near, rf_current, cancel_current)
    if not all(math.isfinite(value) for value in values) or far == near:
        raise MeasureError(f"no resistance ratio from {values}")
    rf, cancel = (far - near) / rf_current, (far - near) / cancel_current
    if rf <= 0 or cancel <= 0:
        raise MeasureError(f"RF {rf:.4g} ohm and the cancel resistor {cancel:.4g} ohm from {far:g} V to "
                           f"{near:g} V: a current flows the wrong way")
    return cancel / (2 * rf)


def pn_sigma(values):
    """Standard deviation of P/N mismatch samples, at least two of them."""
    values = list(values)
    if len(values) < 2 or not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasureError(f"no spread from the samples {values}")
    return float(np.std(values, ddof=1))


def switched_balance(conductance, level, capacitance, reference):
    """Summing-node level with CS1 switching: the resistive network's level moved by CS1 / Ts to VREF / 2.

    conductance and level describe the summing node's resistors with the phases held. Every code
    samples VREF on half of CS1's common-mode charge, so CS1 acts as CS1 / Ts to VREF / 2.
    """
    values = (conductance, level, capacitance, reference)
    if not all(math.isfinite(value) for value in values) or conductance <= 0 or capacitance <= 0:
        raise MeasureError(f"summing-node balance has no meaning for {values}")
    switched = capacitance / PERIOD
    return (conductance * level + switched * reference / 2) / (conductance + switched)


# netlist reading

def _statements(text):
    """Statements of a SPICE file, continuation lines joined, comments dropped."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:].strip()
        else:
            statements.append(stripped)
    return statements


def subckt_body(netlist, name):
    """Statements of the first definition of a subcircuit in a netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist: {error}") from None
    body, inside = [], False
    for statement in _statements(text):
        words = statement.lower().split()
        if not inside and len(words) >= 2 and words[0] == ".subckt" and words[1] == name:
            inside = True
        elif inside and words[0] == ".ends":
            return body
        elif inside:
            body.append(statement)
    raise MeasureError(f"{netlist}: no complete subcircuit {name}")


def instance(statement):
    """Name, nodes, subcircuit and parameters of an X instance."""
    words = statement.split()
    positional = [word for word in words if "=" not in word]
    parameters = " ".join(word for word in words if "=" in word)
    return positional[0], [node.lower() for node in positional[1:-1]], positional[-1].lower(), parameters


def int1_devices(netlist):
    """Device instances of int1_core: (name, nodes, subcircuit, parameters) for every X line."""
    return [instance(statement) for statement in subckt_body(netlist, "int1_core")
            if statement[0] in "xX"]


SIDES = {
    "p": {"top": "tp", "bottoms": ("lpa", "lpb"), "sum": "sp", "feedback": "fbp"},
    "n": {"top": "tn", "bottoms": ("lna", "lnb"), "sum": "sn", "feedback": "fbn"},
}


def capacitors(devices):
    """CS1 halves and CI1 of each side, as (name, nodes, parameters), from int1_core's cap_cmim."""
    found = {f"{part}_{side}": [] for part in ("cs1", "ci1") for side in SIDES}
    for name, nodes, cell, parameters in devices:
        if cell != "cap_cmim":
            continue
        for side, net in SIDES.items():
            if len(nodes) == 2 and nodes[0] == net["top"] and nodes[1] in net["bottoms"]:
                found[f"cs1_{side}"].append((name, nodes, parameters))
            elif len(nodes) == 2 and set(nodes) == {net["sum"], net["feedback"]}:
                found[f"ci1_{side}"].append((name, nodes, parameters))
    for side, net in SIDES.items():
        halves = sorted(nodes[1] for _, nodes, _ in found[f"cs1_{side}"])
        if halves != sorted(net["bottoms"]):
            raise MeasureError(f"int1_core: CS1 on {net['top']} has halves on {halves}, "
                               f"not one on each of {', '.join(net['bottoms'])}")
        if not found[f"ci1_{side}"]:
            raise MeasureError(f"int1_core: no cap_cmim between {net['sum']} and {net['feedback']} (CI1)")
    return found


def sampling_network(devices, side):
    """The devices on one side's CS1 plates, with every node they reach."""
    net = SIDES[side]
    plates = {net["top"], *net["bottoms"]}
    chosen = [device for device in devices if plates & set(device[1])]
    known = plates | {net["sum"], "vref", "vss", "vdd", "p1e", "p2e", "p2b",
                      *(f"{kind}{side}{half}" for kind in ("r", "g") for half in "ab")}
    strange = sorted({node for _, nodes, _, _ in chosen for node in nodes} - known)
    if strange:
        raise MeasureError(f"int1_core: CS1 on {net['top']} reaches nodes {strange} outside its switches")
    return chosen


# decks

def bypass_levels(code, supply):
    """Gate level of each bypass switch S6 to S0, high while its trim bit is low."""
    if not isinstance(code, int) or not 0 <= code <= CODES:
        raise MeasureError(f"trim code {code!r} is not an integer from 0 to {CODES}")
    return [0.0 if (code >> bit) & 1 else supply for bit in range(6, -1, -1)]


def design_sum_level(supply, reference):
    """Summing-node level of the running loop, (VDD/2 + VREF/2) / 3."""
    return (supply / 2 + reference / 2) / 3


def _preamble(title, header, netlist, temperature):
    return [f"* {title}", f".include {header}", f".temp {temperature:g}", f".include {netlist}", ""]


def _bypass_sources(code, supply):
    levels = bypass_levels(code, supply)
    return ["* trim code", *(f"VS{bit} s{bit} 0 {level:g}" for bit, level in zip(range(6, -1, -1), levels)), ""]


def _resistor_lines(supply, near):
    """RF, cancel and VSS networks of one side, near ends held at the summing level through probes."""
    trim = "s6 s5 s4 s3 s2 s1 s0 0"
    return [
        "* far end swept for the chords and driven for RF's lag",
        f"VFAR far 0 dc {supply / 2:g} ac 1",
        f"VNEAR near 0 {near:g}",
        "",
        "* RF from the bridge pin, its switches at the summing node",
        f"XRF far rfb {trim} rf_array",
        "VIRF rfb near 0",
        "",
        "* cancel resistor from CX, its switches at the summing node",
        f"XRC far cb {trim} rf2_array",
        "VIRC cb near 0",
        "",
        "* resistor to VSS, its switches at VSS",
        f"XRG gb 0 {trim} rf2_array",
        "VIRG gb near 0",
        "",
    ]


def rf_deck(header, netlist, code, temperature, supply, reference):
    lines = _preamble(f"rf_array at code {code}", header, netlist, temperature)
    lines += [f"VSUPPLY vdd 0 {supply:g}", *_bypass_sources(code, supply)]
    lines += _resistor_lines(supply, design_sum_level(supply, reference))
    lines += [".control", f"dc vfar 0 {supply:g} {supply:g}",
              "let rf_lo = i(virf)[0]", "let rf_hi = i(virf)[1]", "print rf_lo rf_hi", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def passives_deck(header, netlist, corner, caps):
    supply = corner["vdd"]
    lines = _preamble("first integrator passives", header, netlist, corner["temp"])
    lines += [f"VSUPPLY vdd 0 {supply:g}", *_bypass_sources(corner["trim_code"], supply)]
    lines += _resistor_lines(supply, design_sum_level(supply, corner["vref"]))
    lines += ["* copies of CS1 and CI1, top plates driven through probes", "VCAP cap 0 dc 0 ac 1"]
    names = []
    for group in ("cs1_p", "cs1_n", "ci1_p", "ci1_n"):
        for name, _, parameters in caps[group]:
            names.append(name.lower())
            lines += [f"VC_{name} cap c_{name} 0", f"XC_{name} c_{name} 0 cap_cmim {parameters}"]
    frequency = 1e6
    lines += ["", ".control",
              f"dc vfar 0 {supply:g} {supply:g}",
              "let rf_lo = i(virf)[0]", "let rf_hi = i(virf)[1]",
              "let rc_lo = i(virc)[0]", "let rc_hi = i(virc)[1]",
              "let rg = i(virg)[0]",
              "print rf_lo rf_hi rc_lo rc_hi rg",
              "ac lin 1 {0:g} {0:g}".format(DELAY_FREQUENCIES[0]),
              "let rf_phase_lo = ph(i(virf))",
              "let rc_phase_lo = ph(i(virc))",
              "print rf_phase_lo rc_phase_lo",
              "ac lin 1 {0:g} {0:g}".format(DELAY_FREQUENCIES[1]),
              "let rf_phase_hi = ph(i(virf))",
              "let rc_phase_hi = ph(i(virc))",
              "print rf_phase_hi rc_phase_hi",
              f"ac lin 1 {frequency:g} {frequency:g}"]
    lines += [f"let cap_{name} = imag(i(vc_{name})) / (2 * pi * {frequency:g})" for name in names]
    lines += ["print " + " ".join(f"cap_{name}" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _core_bench(corner, phase, far_level, cx_level, noise_input=False, probes=False):
    """int1_core held in one phase, bias devices and loads as in ota1_ac, HP and HN servoed."""
    supply, reference = corner["vdd"], corner["vref"]
    lines = [
        "* supplies and bias, the bias cell's devices for IB1 and VCM",
        f"VDD vdd 0 {supply:g}",
        *BIAS_DEVICES,
        "XCVCM vcm 0 cap_cmim w=20u l=20u",
        f"VREFS vrefs 0 {reference:g}",
        "RREF vrefs vref 20",
        "",
        "* one phase held, DAC gates at code 0, no reset",
        f".param ph={phase}",
        f"VP1 p1s 0 {{{supply:g} * (2 - ph)}}",
        f"VP1B p1bs 0 {{{supply:g} * (ph - 1)}}",
        f"VP2 p2s 0 {{{supply:g} * (ph - 1)}}",
        f"VP2B p2bs 0 {{{supply:g} * (2 - ph)}}",
        f"VHI hi 0 {supply:g}",
        "RP1E p1s p1e 200",
        "RP2E p2s p2e 200",
        "RP2B p2bs p2b 200",
        "RRPA p1bs rpa 200",
        "RGPA gpa 0 200",
        "RRPB hi rpb 200",
        "RGPB p1s gpb 200",
        "RRNA p1bs rna 200",
        "RGNA gna 0 200",
        "RRNB hi rnb 200",
        "RGNB p1s gnb 200",
        "RRST rst 0 200",
        "RRSTB hi rstb 200",
        f"VCX cxs 0 {cx_level:g}",
        "RCX cxs cx 200",
        "",
        "* trim code through 200 ohm",
    ]
    for bit, level in zip(range(6, -1, -1), bypass_levels(corner["trim_code"], supply)):
        lines.append(f"RS{bit} {'hi' if level else '0'} s{bit} 200")
    lines += [
        "",
        "* bridge pins through the on-resistance; a servo with a 1e6 s time constant moves HP",
        "* against HN until y1 sits side_mv from its common mode on each side",
        f"RHP hp hpx {BRIDGE_OHM:g}",
        f"RHN hn hnx {BRIDGE_OHM:g}",
        f"VHC hc 0 {far_level:g}",
        ".param side_mv=0",
        "BERR err 0 v = v(y1p) - v(y1n) - 2e-3 * side_mv",
        "RERR err errf 1meg",
        "CERR errf 0 1",
    ]
    if noise_input:
        lines += [
            "VIN din 0 dc 0 ac 1",
            "EIP hpi hc din 0 0.5",
            "EIN hni hc din 0 -0.5",
            "EHP hpx hpi errf 0 10",
            "EHN hnx hni errf 0 -10",
        ]
    else:
        lines += ["EHP hpx hc errf 0 10", "EHN hnx hc errf 0 -10"]
    lines += [
        "",
        "XDUT hp hn y1p y1n fbp fbn cmo cmc vref ib1 vcm p1e p2e p2b rst rstb",
        "+ rpa gpa rpb gpb rna gna rnb gnb s6 s5 s4 s3 s2 s1 s0 cx vdd 0 int1_core",
        "VCM_LOOP cmc cmo 0",
        "",
        "* next stage on each output: CS2, two a1 capacitors and wire",
        "XLP1 y1p 0 cap_cmim w=12.91u l=12.91u",
        "XLP2 y1p 0 cap_cmim w=8.16u l=8.16u",
        "XLP3 y1p 0 cap_cmim w=8.16u l=8.16u",
        "CWP y1p 0 50f",
        "XLN1 y1n 0 cap_cmim w=12.91u l=12.91u",
        "XLN2 y1n 0 cap_cmim w=8.16u l=8.16u",
        "XLN3 y1n 0 cap_cmim w=8.16u l=8.16u",
        "CWN y1n 0 50f",
        "",
    ]
    if probes:
        lines += [
            "* differential loop broken between the outputs and CI1, voltage then current injection",
            ".param kv=1 ki=0",
            "VPP fbp y1p dc 0 ac {0.5*kv}",
            "VPN fbn y1n dc 0 ac {0.5*kv} 180",
            "IPP 0 fbp dc 0 ac {0.5*ki}",
            "IPN 0 fbn dc 0 ac {0.5*ki} 180",
        ]
    else:
        lines += ["* integrator closed", "VPP fbp y1p 0", "VPN fbn y1n 0"]
    return lines + [""]


def _print_level(tag):
    return [f"let sp_{tag} = v(xdut.sp)", f"let sn_{tag} = v(xdut.sn)", f"let y1d_{tag} = v(y1p) - v(y1n)",
            f"print sp_{tag} sn_{tag} y1d_{tag}"]


def level_deck(header, netlist, corner):
    """The core at rest with the loop's average levels on HP, HN and CX."""
    supply = corner["vdd"]
    lines = _preamble("first integrator summing-node level", header, netlist, corner["temp"])
    lines += _core_bench(corner, 2, supply * (1 - ZERO_SHARE) / 2, supply * ZERO_SHARE)
    lines += [".control", "op", *_print_level("rest"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_deck(header, netlist, corner, far_level):
    lines = _preamble("ota1 loop gain in the first integrator", header, netlist, corner["temp"])
    lines += _core_bench(corner, 2, far_level, corner["vdd"], probes=True)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for phase in GAIN_PHASES:
        for side in GAIN_SIDES_MV:
            tag = gain_tag(phase, side)
            lines += [
                f"alterparam ph = {phase}",
                f"alterparam side_mv = {side}",
                "alterparam kv = 1",
                "alterparam ki = 0",
                "reset",
                "op",
                *_print_level(tag),
                "ac dec 10 1k 3g",
                "let a_dm = -(v(y1p) - v(y1n)) / (v(fbp) - v(fbn))",
                "let gol = (v(y1p) - v(y1n)) / (v(xdut.sn) - v(xdut.sp))",
                f"wrdata int1_gain_{tag}_v.txt a_dm gol",
                "alterparam kv = 0",
                "alterparam ki = 1",
                "reset",
                "ac dec 10 1k 3g",
                "let iy = i(vpp) - i(vpn)",
                "let b_dm = iy / (1 - iy)",
                f"wrdata int1_gain_{tag}_i.txt b_dm",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_tag(phase, side):
    return f"p{phase}_{'m' if side < 0 else ''}{abs(side)}"


def noise_deck(header, netlist, corner, far_level):
    lines = _preamble("first integrator noise", header, netlist, corner["temp"])
    lines += _core_bench(corner, 1, far_level, corner["vdd"], noise_input=True)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", *_print_level("noise"),
              "noise v(y1p, y1n) vin dec 20 {:g} {:g}".format(*BAND),
              "setplot noise1", "wrdata int1_noise.txt inoise_spectrum onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# CS1's gate levels at code 0 in each phase, as int1's decode drives them
SAMPLING_GATES = {
    1: {"p1e": 1, "p2e": 0, "p2b": 1, "rpa": 0, "gpa": 0, "rpb": 1, "gpb": 1,
        "rna": 0, "gna": 0, "rnb": 1, "gnb": 1},
    2: {"p1e": 0, "p2e": 1, "p2b": 0, "rpa": 1, "gpa": 0, "rpb": 1, "gpb": 0,
        "rna": 1, "gna": 0, "rnb": 1, "gnb": 0},
}


def sampled_deck(header, netlist, corner, devices, caps, weights, sum_level):
    """CS1's networks of both sides, one copy held in each phase, each with sources of its own."""
    supply = corner["vdd"]
    lines = _preamble("CS1 sampled noise", header, netlist, corner["temp"])
    lines += [f"VDD vdd 0 {supply:g}", ""]
    for phase, gates in SAMPLING_GATES.items():
        def node(name):
            return {"vss": "0", "vdd": "vdd"}.get(name, f"{name}_{phase}")

        lines += [f"* phase {phase}", f"VREFS_{phase} vrefs_{phase} 0 dc {corner['vref']:g} ac 1",
                  f"RREF_{phase} vrefs_{phase} vref_{phase} 20",
                  f"VSP_{phase} sp_{phase} 0 {sum_level:g}", f"VSN_{phase} sn_{phase} 0 {sum_level:g}"]
        for gate, high in gates.items():
            lines += [f"VG{gate}_{phase} {gate}s_{phase} 0 {supply * high:g}",
                      f"RG{gate}_{phase} {gate}s_{phase} {gate}_{phase} 200"]
        for side in SIDES:
            for name, nodes, cell, parameters in sampling_network(devices, side):
                lines.append(f"{name}_{phase} {' '.join(node(n) for n in nodes)} {cell} {parameters}")
        # The charge is read across the kit's inner capacitor (node 1 of cap_cmim), because the
        # 55 mohm series resistor's own noise across the pins would add a floor up to any frequency.
        charge = []
        for side in SIDES:
            terms = [f"{weights[name]:.6f} * (v({name}_{phase}.1) - v({node(nodes[1])}))"
                     for name, nodes, _ in caps[f"cs1_{side}"]]
            charge.append("(" + " + ".join(terms) + ")")
        lines += [f"BQ_{phase} q_{phase} 0 v = {charge[0]} - {charge[1]}", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for phase in SAMPLING_GATES:
        lines += [f"noise v(q_{phase}) vrefs_{phase} dec 10 {SAMPLED_RANGE[0]:g} {SAMPLED_RANGE[1]:g}",
                  "setplot previous", f"wrdata int1_sampled_{phase}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_header(header):
    """The corner's header with the kit's mismatch sections and no seed of its own."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the header: {error}") from None
    lines, switched = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".option" and any(word.lower().startswith("seed=") for word in words):
            continue
        if len(words) == 3 and words[0].lower() == ".lib" and \
                re.search(r"corner(MOSlv|MOShv|RES|CAP|HBT)\.lib$", words[1]):
            section = words[2] + "_mismatch"
            try:
                library = Path(words[1]).read_text()
            except OSError as error:
                raise MeasureError(f"cannot read {words[1]}: {error}") from None
            if not re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", library):
                raise MeasureError(f"{words[1]} has no section {section}")
            line = f".lib {words[1]} {section}"
            switched += 1
        lines.append(line)
    if switched != 5:
        raise MeasureError(f"{header}: found {switched} of the five corner libraries to switch to mismatch")
    return "\n".join(lines) + "\n"


def mismatch_deck(header_file, netlist, corner, caps):
    supply = corner["vdd"]
    near = design_sum_level(supply, corner["vref"])
    trim = "s6 s5 s4 s3 s2 s1 s0 0"
    lines = _preamble("first integrator P/N mismatch", header_file, netlist, corner["temp"])
    lines += [f"VSUPPLY vdd 0 {supply:g}", *_bypass_sources(corner["trim_code"], supply),
              f"VFAR far 0 {supply:g}", f"VNEAR near 0 {near:g}", ""]
    for side in SIDES:
        lines += [f"* side {side}: RF, cancel resistor",
                  f"XRF{side} far rf{side} {trim} rf_array", f"VIRF{side} rf{side} near 0",
                  f"XRC{side} far cb{side} {trim} rf2_array", f"VIRC{side} cb{side} near 0"]
    lines += ["", "* CS1 halves, each side's pair driven through one probe", "VCAP cap 0 dc 0 ac 1"]
    for side in SIDES:
        lines.append(f"VCS1{side} cap cs1{side} 0")
        lines += [f"XC_{name} cs1{side} 0 cap_cmim {parameters}" for name, _, parameters in caps[f"cs1_{side}"]]
    lines += ["", ".control", f"foreach seed {' '.join(str(seed) for seed in SEEDS)}",
              "  setseed $seed", "  mc_source", "  op",
              "  let rf_pn = i(virfn) / i(virfp) - 1", "  let cancel_pn = i(vircn) / i(vircp) - 1",
              "  print rf_pn cancel_pn", "  ac lin 1 1meg 1meg",
              "  let cs1_pn = imag(i(vcs1p)) / imag(i(vcs1n)) - 1", "  print cs1_pn", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# running decks

FAILURE = re.compile(r"(?im)^.*(\berror\b|aborted|timestep too small|no such vector).*$")


class Runner:
    """ngspice in batch mode, one thread a run, with the CPU time of each run kept."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu_seconds = {}
        self._lock = threading.Lock()

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        # ngspice's notes on stderr can land inside a printed line, so they go to a file of their own
        errors = self.folder / f"{name}.err"
        with open(log, "w") as output, open(errors, "w") as notes:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                       stderr=notes, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        with self._lock:
            self.cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        printed = log.read_text(errors="replace")
        failure = FAILURE.search(printed + errors.read_text(errors="replace"))
        if os.waitstatus_to_exitcode(status) != 0 or failure:
            reason = failure.group(0).strip() if failure else "non-zero exit"
            raise MeasureError(f"ngspice failed on {deck} ({reason}); see {log}")
        return printed

    def run_all(self, decks):
        """Run {name: text} decks, at most WORKERS at once; what each printed, by name."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(self.run, name, text) for name, text in decks.items()}
            printed = {name: future.result() for name, future in futures.items()}
        print("char_int1: " + ", ".join(f"{name} {self.cpu_seconds[name]:.1f} s" for name in decks)
              + " of CPU", flush=True)
        return printed


def printed_values(text, names, count=1):
    """Values that ngspice printed as 'name = value', each name exactly count times."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s+=\s+(\S+)\s*$", text)
        if len(found) != count:
            raise MeasureError(f"ngspice printed {name} {len(found)} times, not {count}")
        try:
            numbers = [float(value) for value in found]
        except ValueError:
            raise MeasureError(f"ngspice printed {name} as {found}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"ngspice printed {name} as {found}")
        values[name] = numbers[0] if count == 1 else numbers
    return values


def read_spectrum(path, column):
    header, rows = load_headed(path)
    if column not in header or header[0] != "frequency" or rows.shape[1] != len(header) or rows.shape[0] < 4:
        raise MeasureError(f"{path}: no frequency and {column} columns of four rows or more")
    return rows[:, 0], rows[:, header.index(column)]


# measurements

def reference_level(header):
    """VREF that the corner's header sets."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the header: {error}") from None
    found = re.findall(r"(?im)^\.param\s+vref\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{header}: expected one '.param vref', found {len(found)}")
    return float(found[0])


def rf_ohm_at(folder, header, netlist, code, temp, vdd):
    """RF of one rf_array at a trim code, temperature and supply, between the bridge's levels."""
    if not (math.isfinite(temp) and math.isfinite(vdd) and -60 <= temp <= 200 and 0.9 <= vdd <= 1.5):
        raise MeasureError(f"RF asked for at {temp!r} C and {vdd!r} V")
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    runner = Runner(Path(folder).resolve())
    text = runner.run(f"int1_rf_{code}_{temp:g}c_{vdd:g}v",
                      rf_deck(header, netlist, code, temp, vdd, reference_level(header)))
    values = printed_values(text, ["rf_lo", "rf_hi"])
    return _checked("rf_ohm", chord_resistance(0.0, vdd, values["rf_lo"], values["rf_hi"]))


def passives_at(folder, header, netlist, corner):
    """CS1, CI1, RF, the cancel and VSS resistors and RF's lag at a code and conditions, for a trim."""
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    corner = _corner(corner)
    caps = capacitors(int1_devices(netlist))
    runner = Runner(Path(folder).resolve())
    name = f"int1_passives_{corner['trim_code']}_{corner['temp']:g}c_{corner['vdd']:g}v"
    results, _ = _passives(runner.run(name, passives_deck(header, netlist, corner, caps)), corner, caps)
    return results


def _checked(name, value):
    low, high = LIMITS[name]
    if not (isinstance(value, float) and math.isfinite(value) and low <= value <= high):
        raise MeasureError(f"{name} = {value!r} is outside the plausible {low:g} to {high:g}")
    return value


def _corner(corner):
    try:
        checked = {name: float(corner[name]) for name in ("vdd", "temp", "vref", "trim_vdd", "trim_temp")}
        code = corner["trim_code"]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"corner {corner!r} is incomplete: {error}") from None
    if not all(math.isfinite(value) for value in checked.values()) or not 0.9 <= checked["vdd"] <= 1.5:
        raise MeasureError(f"corner {corner!r} is not plausible")
    bypass_levels(code, checked["vdd"])
    return {**checked, "trim_code": code}


def _passives(text, corner, caps):
    supply = corner["vdd"]
    values = printed_values(text, ["rf_lo", "rf_hi", "rc_lo", "rc_hi", "rg", "rf_phase_lo", "rf_phase_hi",
                                   "rc_phase_lo", "rc_phase_hi"])
    near = design_sum_level(supply, corner["vref"])
    rvss = -near / values["rg"] if values["rg"] < 0 else math.nan
    lags = {}
    for part, label in (("rf", "RF"), ("rc", "the cancel resistor")):
        delays = [lag_time_constant(frequency, values[f"{part}_phase_{end}"])
                  for frequency, end in zip(DELAY_FREQUENCIES, ("lo", "hi"))]
        if abs(delays[1] / delays[0] - 1) > 0.05:
            raise MeasureError(f"the lag of {label} is {delays[0]:.4g} s at {DELAY_FREQUENCIES[0]:g} Hz and "
                               f"{delays[1]:.4g} s at {DELAY_FREQUENCIES[1]:g} Hz, not first order")
        lags[part] = delays[0]
    names = [name.lower() for group in caps.values() for name, _, _ in group]
    each = printed_values(text, [f"cap_{name}" for name in names])
    halves = {name: each[f"cap_{name.lower()}"] for group in caps.values() for name, _, _ in group}
    sides = {group: sum(halves[name] for name, _, _ in caps[group]) for group in caps}
    for part in ("cs1", "ci1"):
        p, n = sides[f"{part}_p"], sides[f"{part}_n"]
        if not (p > 0 and n > 0) or abs(p / n - 1) > 0.01:
            raise MeasureError(f"{part.upper()} is {p:.4g} F on SP and {n:.4g} F on SN")
    return {
        "cs1_f": _checked("cs1_f", (sides["cs1_p"] + sides["cs1_n"]) / 2),
        "ci1_f": _checked("ci1_f", (sides["ci1_p"] + sides["ci1_n"]) / 2),
        "rf_ohm": _checked("rf_ohm", chord_resistance(0.0, supply, values["rf_lo"], values["rf_hi"])),
        "rcancel_ohm": _checked("rcancel_ohm", chord_resistance(0.0, supply, values["rc_lo"], values["rc_hi"])),
        "rvss_ohm": _checked("rvss_ohm", rvss),
        "rf_delay_s": _checked("rf_delay_s", lags["rf"]),
        "cancel_delay_s": _checked("cancel_delay_s", lags["rc"]),
        "cancel_ratio_high": cancel_ratio(supply, near, values["rf_hi"], values["rc_hi"]),
        "cancel_ratio_low": cancel_ratio(0.0, near, values["rf_lo"], values["rc_lo"]),
    }, halves


def _operating_point(text, tag, side_mv, sum_level):
    """Summing nodes and y1 of one run, checked against the servo's target and the loop's level."""
    point = printed_values(text, [f"sp_{tag}", f"sn_{tag}", f"y1d_{tag}"])
    sp, sn, y1d = (point[f"{name}_{tag}"] for name in ("sp", "sn", "y1d"))
    if abs(y1d - 2e-3 * side_mv) > 1e-3:
        raise MeasureError(f"case {tag}: the servo left y1 at {1000 * y1d:.2f} mV, not {2 * side_mv} mV")
    if sum_level is not None and abs((sp + sn) / 2 - sum_level) > 0.02:
        raise MeasureError(f"case {tag}: the summing nodes sit at {1000 * (sp + sn) / 2:.1f} mV, "
                           f"not near {1000 * sum_level:.1f} mV")
    return sp, sn, y1d


def _gain(folder, text, sum_level):
    """DC gain of ota1 and crossing of its loop gain in each held phase and output offset, by case."""
    figures = {}
    for phase in GAIN_PHASES:
        for side in GAIN_SIDES_MV:
            tag = gain_tag(phase, side)
            _operating_point(text, tag, side, sum_level)
            frequency, voltage = read_wrdata(folder / f"int1_gain_{tag}_v.txt")
            frequency_i, current = read_wrdata(folder / f"int1_gain_{tag}_i.txt")
            if not np.allclose(frequency, frequency_i) or not {"a_dm", "gol"} <= set(voltage) or "b_dm" not in current:
                raise MeasureError(f"case {tag}: the injection runs do not match")
            unity, _ = crossing(frequency, combine(voltage["a_dm"], current["b_dm"]))
            figures[tag] = (float(abs(voltage["gol"][0])), unity)
    return figures


def characterise(folder, header, netlist, corner, mismatch=True):
    """Parameters of the first integrator at one corner, in SI units, for the loop model.

    Without mismatch the 40 samples are not run and both sides are taken as equal.
    """
    folder = Path(folder).resolve()
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    corner = _corner(corner)
    supply = corner["vdd"]
    runner = Runner(folder)
    devices = int1_devices(netlist)
    caps = capacitors(devices)
    for side in SIDES:
        sampling_network(devices, side)
    decks = {"int1_passives": passives_deck(header, netlist, corner, caps),
             "int1_level": level_deck(header, netlist, corner)}
    if mismatch:
        mismatch_file = folder / "int1_mismatch_header.spice"
        mismatch_file.write_text(mismatch_header(header))
        decks["int1_mismatch"] = mismatch_deck(mismatch_file, netlist, corner, caps)

    # measure the passives, the level at rest and the mismatch samples
    print("char_int1: passives, summing-node level" + (" and 40 mismatch samples" if mismatch else ""), flush=True)
    printed = runner.run_all(decks)
    results, halves = _passives(printed["int1_passives"], corner, caps)
    sp, sn, _ = _operating_point(printed["int1_level"], "rest", 0, None)
    conductance = 1 / results["rf_ohm"] + 1 / results["rcancel_ohm"] + 1 / results["rvss_ohm"]
    level = switched_balance(conductance, (sp + sn) / 2, results["cs1_f"], corner["vref"])
    results["sum_cm_v"] = _checked("sum_cm_v", level)
    print(f"char_int1: RF lag {results['rf_delay_s'] * 1e9:.2f} ns, cancel resistor lag "
          f"{results['cancel_delay_s'] * 1e9:.2f} ns", flush=True)
    print(f"cancel_ratio_cx_high = {results['cancel_ratio_high']:.5f}")
    print(f"cancel_ratio_cx_low = {results['cancel_ratio_low']:.5f}")
    if mismatch:
        samples = printed_values(printed["int1_mismatch"], ["rf_pn", "cancel_pn", "cs1_pn"], count=len(SEEDS))
        worst = worst_sample(samples)
        for name, values in samples.items():
            results[name] = _checked(name, values[worst])
            print(f"char_int1: {name} worst {100 * worst_signed(values):+.3f}%, {100 * values[worst]:+.3f}% in "
                  f"seed {SEEDS[worst]}", flush=True)
        for name in ("rf_pn", "cancel_pn"):
            print(f"{name}_sigma_pct = {100 * pn_sigma(samples[name]):.4f}")
    else:
        results.update(rf_pn=0.0, cancel_pn=0.0, cs1_pn=0.0)
    print(f"char_int1: CS1 {results['cs1_f'] * 1e12:.4f} pF, CI1 {results['ci1_f'] * 1e12:.4f} pF, "
          f"RF {results['rf_ohm'] / 1e3:.3f} kohm, summing nodes at {level * 1000:.1f} mV", flush=True)

    # hold the summing nodes at that level with the phases held and CX high, through HP and HN
    far_level = results["rf_ohm"] * (conductance * level - supply / results["rcancel_ohm"])
    if not 0 <= far_level <= supply:
        raise MeasureError(f"HP and HN would need {far_level:.3f} V to hold the summing nodes at {level:.3f} V")
    weights = {}
    for side in SIDES:
        names = [name for name, _, _ in caps[f"cs1_{side}"]]
        weights.update({name: halves[name] / sum(halves[other] for other in names) for name in names})

    # run ota1's loop gain, the core's noise and CS1's sampled noise
    print("char_int1: ota1 loop gain, .noise of the core and of CS1's networks", flush=True)
    printed = runner.run_all({
        "int1_gain": gain_deck(header, netlist, corner, far_level),
        "int1_noise": noise_deck(header, netlist, corner, far_level),
        "int1_sampled": sampled_deck(header, netlist, corner, devices, caps, weights, level),
    })
    figures = _gain(folder, printed["int1_gain"], level)
    gain_case = min(figures, key=lambda tag: figures[tag][0])
    unity_case = min(figures, key=lambda tag: figures[tag][1])
    results["ota1_gain"] = _checked("ota1_gain", figures[gain_case][0])
    results["ota1_ugb_hz"] = _checked("ota1_ugb_hz", figures[unity_case][1])
    print(f"char_int1: least gain in case {gain_case}, least crossing in case {unity_case}", flush=True)

    # take the offset as the model adds it to SP - SN, at y1's common mode in phase 2
    rest_case = gain_tag(2, 0)
    sp, sn, y1d = _operating_point(printed["int1_gain"], rest_case, 0, level)
    results["ota1_offset_v"] = _checked("ota1_offset_v", sn - sp - y1d / figures[rest_case][0])

    # refer the core's noise to the bridge pins and fit it
    _operating_point(printed["int1_noise"], "noise", 0, level)
    frequency, density = read_spectrum(folder / "int1_noise.txt", "inoise_spectrum")
    density = density ** 2
    white, flicker = fit_white_flicker(frequency, density)
    results["noise_white_v2hz"] = _checked("noise_white_v2hz", white)
    results["noise_flicker_v2"] = _checked("noise_flicker_v2", flicker)
    results["noise_inband_v"] = _checked("noise_inband_v", math.sqrt(integrate_spectrum(frequency, density, *BAND)))

    # integrate CS1's sampled noise over each phase
    sampled = 0.0
    for phase in SAMPLING_GATES:
        frequency, density = read_spectrum(folder / f"int1_sampled_{phase}.txt", "onoise_spectrum")
        density = density ** 2
        total = integrate_spectrum(frequency, density, frequency[0], frequency[-1])
        if abs(density[1] / density[0] - 1) > 0.01 or density[-1] * frequency[-1] > 1e-3 * total:
            raise MeasureError(f"CS1's phase-{phase} noise is not flat at {frequency[0]:g} Hz "
                               f"or has not fallen off by {frequency[-1]:g} Hz")
        print(f"char_int1: CS1 phase {phase} sampled noise {math.sqrt(total) * 1e6:.1f} uV rms differential",
              flush=True)
        sampled += total
    results["ktc_v2"] = _checked("ktc_v2", sampled)

    print(f"char_int1: {sum(runner.cpu_seconds.values()):.1f} s of ngspice CPU in all", flush=True)
    return {name: float(results[name]) for name in LIMITS}


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def main():
    code_text = os.environ.get("MODEL_TRIM_CODE", "54")
    if not re.fullmatch(r"\d+", code_text.strip()):
        raise MeasureError(f"MODEL_TRIM_CODE {code_text!r} is not a code")
    corner = {
        "vdd": _environment("SIGNOFF_VDD"),
        "temp": _environment("SIGNOFF_TEMP"),
        "vref": _environment("SIGNOFF_VREF"),
        "trim_vdd": _environment("SIGNOFF_TRIM_VDD"),
        "trim_temp": _environment("SIGNOFF_TRIM_TEMP"),
        "trim_code": int(code_text),
    }
    print(f"char_int1 at {_environment('SIGNOFF_CORNER')}, trim code {corner['trim_code']}", flush=True)
    results = characterise(_environment("SIGNOFF_DIR"), _environment("SIGNOFF_HEADER"),
                           _environment("SIGNOFF_NETLIST"), corner)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"char_int1 failed: {error}", file=sys.stderr)
        sys.exit(1)
