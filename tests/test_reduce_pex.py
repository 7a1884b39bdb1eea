import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("reduce_pex", Path(__file__).parent.parent / "layout" / "reduce_pex.py")
reduce_pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_pex)

FINGER = "ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0"


def caps(lines):
    """Capacitor lines as {(node, node): farads}."""
    out = {}
    for line in lines:
        if line[:1] == "C":
            _, first, second, text = line.split()
            out[(first, second)] = out.get((first, second), 0.0) + reduce_pex.value(text)
    return out


def test_parallel_fingers_merge_with_summed_sizes():
    lines = [".subckt cell A B G VSS",
             f"X0 A G B VSS sg13_lv_nmos {FINGER}",
             f"X1 B G A VSS sg13_lv_nmos {FINGER}",
             f"X2 A G B VSS sg13_lv_nmos {FINGER}",
             "C0 A VSS 1f",
             ".ends cell"]
    out = reduce_pex.merge(lines)
    devices = [line for line in out if line.startswith("XM")]
    assert len(devices) == 1
    fields = dict(field.split("=") for field in devices[0].split()[6:])
    assert float(fields["w"]) == pytest.approx(15e-6)
    assert float(fields["ad"]) == pytest.approx(2.85e-12)
    assert float(fields["l"]) == pytest.approx(0.13e-6)
    assert fields["ng"] == "3"
    assert "C0 A VSS 1f" in out and out[0].startswith(".subckt") and out[-1] == ".ends cell"


def test_other_gate_length_or_model_stays_apart():
    lines = [f"X0 A G B VSS sg13_lv_nmos {FINGER}",
             f"X1 A H B VSS sg13_lv_nmos {FINGER}",
             f"X2 A G B VSS sg13_lv_nmos {FINGER.replace('l=0.13u', 'l=0.5u')}",
             f"X3 A G B VDD sg13_lv_pmos {FINGER}"]
    assert len([line for line in reduce_pex.merge(lines) if line.startswith("XM")]) == 4


def test_garbled_mos_line_fails():
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.merge(["X0 A G B VSS sg13_lv_nmos w=5u l=0.13u"])
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.merge(["X0 A G B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5q l=0.13u"])


def test_decouple_known_answer():
    lines = [".subckt cell SP SN Y1P S3 VDD VSS",
             "C0 SP S3 2f",           # quiet trim line: 2 fF to ground at SP
             "C1 VDD SN 3f",          # quiet supply first: 3 fF to ground at SN
             "C2 SP xrfp_n5 0.4f",    # small coupling into an RF array: 0.4 fF to ground at both
             "C3 net_1_2_3 SN 0.3f",  # the same with a node that Magic named by position
             "C4 SP SN 0.2f",         # small coupling between the summing nodes stays
             "C5 Y1P SP 5f",          # large coupling stays
             "C6 VDD VSS 7f",         # between two quiet nets, stays
             "C7 SP VSS 1f",          # already to ground
             ".ends cell"]
    out = reduce_pex.decouple(lines)
    assert out[0].startswith(".subckt") and out[-1] == ".ends cell"
    got = caps(out)
    assert got[("Y1P", "SP")] == pytest.approx(5e-15)
    assert got[("SP", "SN")] == pytest.approx(0.2e-15)
    assert got[("VDD", "VSS")] == pytest.approx(7e-15)
    assert got[("SP", "VSS")] == pytest.approx(2e-15 + 0.4e-15 + 1e-15)
    assert got[("SN", "VSS")] == pytest.approx(3e-15 + 0.3e-15)
    assert got[("xrfp_n5", "VSS")] == pytest.approx(0.4e-15)
    assert got[("net_1_2_3", "VSS")] == pytest.approx(0.3e-15)
    assert ("SP", "xrfp_n5") not in got and ("SP", "S3") not in got and ("VDD", "SN") not in got
    # every signal node sees the same total capacitance as before
    for node in ("SP", "SN", "Y1P", "xrfp_n5"):
        before = sum(v for pair, v in caps(lines).items() if node in pair)
        after = sum(v for pair, v in got.items() if node in pair)
        assert after == pytest.approx(before)


def test_decouple_threshold_both_sides():
    lines = [".subckt cell A xra_n1 VSS", "C0 A xra_n1 0.99f", "C1 A xra_n1 1.01f", ".ends cell"]
    got = caps(reduce_pex.decouple(lines))
    assert got[("A", "xra_n1")] == pytest.approx(1.01e-15)
    assert got[("A", "VSS")] == pytest.approx(0.99e-15)
    assert got[("xra_n1", "VSS")] == pytest.approx(0.99e-15)


def test_decouple_garbled_or_missing_fails():
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.decouple([".subckt c A B", "C0 A B 1q", ".ends"])
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.decouple([".subckt c A B", "C0 A B", ".ends"])
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.decouple([".subckt c A B", "C0 A B -1f", ".ends"])
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.decouple(["C0 A B 1f"])


def test_main_fails_on_missing_or_empty_input(tmp_path):
    with pytest.raises(OSError):
        reduce_pex.main(tmp_path / "missing.spice", tmp_path / "out.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.main(empty, tmp_path / "out.spice")
