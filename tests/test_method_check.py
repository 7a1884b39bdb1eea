import pytest

from loop.method_check import changes, element_nodes, perturb, report
from loop.run import Run
from measure import MeasureError

NETLIST = """* cells
.subckt inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=2u
+ l=130n ng=1
.ends inv

.subckt pair OUT IN VDD VSS
X1 mid IN VDD VSS inv
R1 mid OUT 1k
C1 OUT 0 10f
.ends pair
"""


def test_element_nodes():
    assert element_nodes("XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n") == ["Y", "A", "VSS", "VSS"]
    assert element_nodes("X1 mid IN VDD VSS inv") == ["mid", "IN", "VDD", "VSS"]
    assert element_nodes("R1 mid OUT 1k") == ["mid", "OUT"]
    with pytest.raises(MeasureError):
        element_nodes("B1 a b v=1")


def test_perturb_one_block_only():
    changed, count = perturb(NETLIST, "pair", "0.1f")
    assert count == 5
    body = changed[changed.index(".subckt pair"):changed.index(".ends pair")]
    for node in ["mid", "IN", "VDD", "VSS", "OUT"]:
        assert f" {node} 0 0.1f" in body
    assert " 0 0 0.1f" not in changed
    assert "CPERTURB" not in changed[:changed.index(".subckt pair")]
    changed, count = perturb(NETLIST, "inv", "0.1f")
    assert count == 4 and "+ l=130n" not in changed


def test_perturb_missing_block_fails():
    with pytest.raises(MeasureError):
        perturb(NETLIST, "ota9", "0.1f")
    with pytest.raises(MeasureError):
        perturb(NETLIST.replace(".ends pair", ""), "pair", "0.1f")


def test_changes_pair_copies_with_their_decks():
    values = {"dc_0": -449.48, "dc_0_perturbed": -449.47, "dc_2": 449.48, "dc_2_reltol1e-5": 449.49,
              "power_zero": 0.657, "power_zero_perturbed": None, "trim_check": 449.5}
    found = changes(values)
    assert found["dc_0_perturbed"] == pytest.approx(0.01)
    assert found["dc_2_reltol1e-5"] == pytest.approx(0.01)
    assert found["power_zero_perturbed"] is None
    assert set(found) == {"dc_0_perturbed", "dc_2_reltol1e-5", "power_zero_perturbed"}
    assert changes({"dc_1_perturbed": 1.0}) == {"dc_1_perturbed": None}


def test_report_counts_stops_and_scales_changes(capsys):
    runs = [Run(name, [0], 52, 1.2) for name in ("dc_2", "dc_2_perturbed", "dc_2_reltol1e-5", "dc_0", "dc_0_perturbed")]
    results = [(runs[0], "m", "", None), (runs[1], "m", "ota1", None), (runs[2], "r", "", None),
               (runs[3], "m", "", None), (runs[4], "m", "bias", "stopped")]
    values = {"dc_2": 450.0, "dc_2_perturbed": 450.9, "dc_2_reltol1e-5": 449.1, "dc_0": -450.0, "dc_0_perturbed": None}
    report(results, values, True)
    printed = capsys.readouterr().out
    assert "stops = 1" in printed and "runs = 5" in printed
    assert "perturbed_change_pct = 0.1000" in printed
    assert "reltol1e5_change_pct = 0.1000" in printed
    assert "stopped" in printed
