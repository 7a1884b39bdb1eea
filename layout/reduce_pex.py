"""Reduce Magic's extracted netlist of int1_core for simulation.

Two steps, each a standard reduction of an extracted netlist:
- the parallel MOS fingers that share gate, bulk, channel ends, model and length become one
  device with summed width and junction areas;
- a coupling capacitor between a quiet net (a supply, a static trim line or VREF) and a signal
  net goes to VSS at the signal net, and one under DECOUPLE_BELOW that reaches a node inside the
  RF arrays goes to VSS at both of its nodes. The capacitance each node sees is kept; only that
  coupling changes. Capacitors between two quiet nets, and every coupling among ota1's nodes,
  the summing nodes and the core's ports, stay as they are.

With every coupling kept, ngspice's loop transients on this netlist took four times as long as on
the schematic, because the coupling capacitors fill in the circuit matrix (design note on the
extracted core's simulation time).
"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)

# nets that hold still while the loop runs: supplies, the trim lines (set before use) and VREF
# (20 ohm and 100 fF outside); the ground node of the reduced capacitors is VSS
QUIET = {"VDD", "VSS", "VREF", "S6", "S5", "S4", "S3", "S2", "S1", "S0"}
GROUND = "VSS"
DECOUPLE_BELOW = 1e-15
# nodes inside the RF arrays: those of the array instances (XRFP to XRGN) and those that Magic
# names by position (the junctions of the series pieces, each resistor body and floating metal)
INNER_PREFIXES = ("xr", "net_")


def inner(node):
    return node.startswith(INNER_PREFIXES)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """Nodes, model and parameters of one MOS instance line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS:
        raise NetlistError(f"not a MOS line: {line}")
    parameters = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"parameter without a value: {field} in {line}")
        name, text = field.split("=", 1)
        parameters[name.lower()] = text
    for name in SUMMED + ("l",):
        if name not in parameters:
            raise NetlistError(f"{name} missing in {line}")
    return fields[1:5], fields[5], parameters


def is_mos(line):
    fields = line.split()
    return line[:1] in "Xx" and len(fields) > 5 and fields[5] in MOS


def merge(lines):
    """Lines with every group of MOS fingers that share gate, bulk, channel ends, model and length as one device."""
    groups, order, kept = OrderedDict(), [], []
    for line in lines:
        if not is_mos(line):
            order.append(("line", line))
            continue
        (drain, gate, source, bulk), model, parameters = parse_mos(line)
        key = (model, gate, bulk, frozenset((drain, source)), value(parameters["l"]))
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append((drain, source, parameters))
    merged = 0
    for kind, item in order:
        if kind == "line":
            kept.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk, _, length = item
        drain, source, first = fingers[0]
        totals = {name: sum(value(parameters[name]) for _, _, parameters in fingers) for name in SUMMED}
        rest = " ".join(f"{name}={text}" for name, text in first.items() if name not in SUMMED + ("l", "ng"))
        kept.append(f"XM{merged} {drain} {gate} {source} {bulk} {model} w={totals['w']:.6g} l={length:.6g} "
                    f"ng={len(fingers)} ad={totals['ad']:.6g} as={totals['as']:.6g} pd={totals['pd']:.6g} "
                    f"ps={totals['ps']:.6g} {rest}".rstrip())
        merged += 1
    return kept


def decouple(lines, quiet=QUIET, below=DECOUPLE_BELOW):
    """Lines with coupling to quiet nets and small coupling into the RF arrays moved to ground, before the subcircuit's end."""
    to_ground, coupling, kept = OrderedDict(), [], []
    for line in lines:
        if line[:1] not in "Cc":
            kept.append(line)
            continue
        fields = line.split()
        if len(fields) != 4:
            raise NetlistError(f"not a two-node capacitor: {line}")
        _, first, second, text = fields
        farads = value(text)
        if farads < 0:
            raise NetlistError(f"negative capacitance: {line}")
        if first == second:
            continue
        if first in quiet and second in quiet:
            coupling.append((first, second, farads))
        elif first in quiet or second in quiet:
            node = second if first in quiet else first
            to_ground[node] = to_ground.get(node, 0.0) + farads
        elif farads < below and (inner(first) or inner(second)):
            for node in (first, second):
                to_ground[node] = to_ground.get(node, 0.0) + farads
        else:
            coupling.append((first, second, farads))
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError("the netlist must hold one subcircuit")
    added = [f"Cg{index} {node} {GROUND} {farads:.6g}" for index, (node, farads) in enumerate(to_ground.items())]
    added += [f"Cc{index} {first} {second} {farads:.6g}" for index, (first, second, farads) in enumerate(coupling)]
    return kept[:ends[0]] + added + kept[ends[0]:]


def capacitance(lines):
    """Total capacitance of the capacitor lines, with each coupling counted once."""
    return sum(value(line.split()[3]) for line in lines if line[:1] in "Cc")


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no subcircuit")
    out = decouple(merge(lines))
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    before = sum(1 for line in lines if is_mos(line))
    after = sum(1 for line in out if is_mos(line))
    couplings = sum(1 for line in out if line.startswith("Cc"))
    print(f"reduce_pex: {before} MOS fingers into {after} devices, {couplings} coupling capacitors kept, "
          f"{capacitance(lines) * 1e12:.3f} pF extracted and {capacitance(out) * 1e12:.3f} pF kept, {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: reduce_pex.py EXTRACTED REDUCED", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, NetlistError) as error:
        print(f"reduce_pex: {error}", file=sys.stderr)
        sys.exit(1)
