"""Loop model parameters for the test logic's bench."""

import re
import sys
from pathlib import Path

from measure import MeasureError
from model.run import MEASURED, MISMATCH

FIGURE = re.compile(r"^model_(\w+) = (\S+)$")


def from_log(path):
    """The model parameters that model_audio's characterisation printed, as model_NAME = value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, no such file")
    values = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found and found[1] in MEASURED + MISMATCH:
            values[found[1]] = float(found[2])
    missing = [name for name in MEASURED + MISMATCH if name not in values]
    if missing:
        raise MeasureError(f"{path}: model_audio printed no {', '.join(missing)}")
    return values


def main():
    if len(sys.argv) != 4:
        print("usage: python3 -m qsum.params MODEL_AUDIO_LOG CORNER OUTPUT", file=sys.stderr)
        return 2
    log, corner, output = sys.argv[1:]
    try:
        values = from_log(log)
    except MeasureError as error:
        print(f"qsum.params: {error}", file=sys.stderr)
        return 1
    lines = [f"# Loop model parameters at {corner}, written by python3 -m qsum.params (make qsum-params)",
             "# from the block characterisation that model_audio printed at that corner"]
    lines += [f"{name} {values[name]:.6g}" for name in MEASURED + MISMATCH]
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"qsum.params: {len(values)} parameters written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
