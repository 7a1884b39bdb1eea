import os, sys
from pathlib import Path
from loop.run import Run, codes_for, simulate
n = int(os.environ.get("PROBE_CLOCKS", "20"))
(run,) = simulate([Run("probe", codes_for(0.5, n), 54, float(os.environ["SIGNOFF_VDD"]))], Path(os.environ["SIGNOFF_DIR"]))
print(f"cpu_s = {run.cpu_seconds:.1f}")
