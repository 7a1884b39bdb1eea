"""Production test logic: benches and flow of qsum."""

import subprocess
from pathlib import Path

from measure import MeasureError


def run_logged(command, folder, log, environment=None):
    """Run a tool in the folder with its output in the log; its output, or a failure with the log named."""
    with open(folder / log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise MeasureError(f"{Path(command[0]).name} failed (exit {done.returncode}); see {folder / log}")
    return (folder / log).read_text()
