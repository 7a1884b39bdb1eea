"""qsum reset test in Icarus Verilog, on the RTL and on a gate netlist of sg13g2_stdcell."""

import os
import re
import tempfile
from pathlib import Path

from loop.run import run_bench
from measure import MeasureError
from qsum import run_logged

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "qsum.sv"
BENCH = ROOT / "benches" / "qsum_reset_tb.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
MODELS = [CELLS / "verilog" / "sg13g2_udp.v", CELLS / "verilog" / "sg13g2_stdcell.v"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")

SYNTHESIS = """read_liberty -lib {liberty}
read_slang {rtl}
synth -top qsum
dfflegalize -cell $_DFF_PN0_ 01
dfflibmap -liberty {liberty}
abc -liberty {liberty}
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
write_verilog -noattr -noexpr {netlist}
"""


def unknown_outputs(text):
    """The count the reset test printed, exactly once."""
    found = [int(match[1]) for match in map(FIGURE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise MeasureError(f"the reset test printed unknown_outputs {len(found)} times")
    return found[0]


def synthesise(folder):
    """A gate netlist of qsum on the kit's cells, mapped at the typical corner."""
    for path in [RTL, LIBERTY, *MODELS]:
        if not path.is_file():
            raise MeasureError(f"{path}: missing, no such file")
    netlist = folder / "qsum_gates.v"
    script = folder / "qsum_gates.ys"
    script.write_text(SYNTHESIS.format(rtl=RTL, liberty=LIBERTY, netlist=netlist))
    run_logged(["yosys", "-q", "-s", str(script)], folder, "yosys.log")
    if not netlist.is_file():
        raise MeasureError("yosys wrote no netlist")
    return netlist


def reset_test(folder, name, sources):
    binary = folder / f"qsum_reset_{name}.vvp"
    run_logged(["iverilog", "-g2012", "-s", "qsum_reset_tb", "-o", str(binary), *map(str, sources)], folder,
        f"iverilog_{name}.log")
    output = run_logged(["vvp", "-n", str(binary)], folder, f"qsum_reset_{name}.log")
    for line in output.splitlines():
        if line.startswith("qsum_reset_tb:"):
            print(f"  {name}: {line}", flush=True)
    return unknown_outputs(output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="qsum_reset_"))
    print("qsum_reset: RTL", flush=True)
    rtl = reset_test(folder, "rtl", [RTL, BENCH])
    print("qsum_reset: gate netlist of sg13g2_stdcell from yosys, with the kit's Verilog models", flush=True)
    gates = reset_test(folder, "gates", [synthesise(folder), *MODELS, BENCH])
    print(f"qsum_reset: {rtl} unknown on the RTL, {gates} on the gate netlist", flush=True)
    print(f"unknown_outputs = {rtl + gates}")
    return 0


if __name__ == "__main__":
    run_bench("qsum_reset", main)
