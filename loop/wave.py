"""Waveforms of the whole circuit on a -6 dBFS sine, as a PNG."""

import math
import os
from pathlib import Path

import numpy as np

from loop.run import FULL_SCALE, PERIOD, ROOT, TYPICAL_CODE, Run, edge_time, run_bench, simulate, stream

CLOCKS = 180
SINE_CLOCKS = 320
SINE_START = 20
PICTURE = ROOT / "doc" / "waves_tt.png"


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    levels = [0.5 * math.sin(2 * math.pi * (index - SINE_START) / SINE_CLOCKS) if index >= SINE_START else 0.0 for index in range(CLOCKS)]
    print(f"wave at {os.environ.get('SIGNOFF_CORNER')}: half a period of a 20 kHz sine at -6 dBFS", flush=True)
    (run,) = simulate([Run("wave", stream(levels), TYPICAL_CODE, supply)], folder)

    # resample on a uniform grid for the running average
    step = PERIOD / 64
    time = np.arange(edge_time(0), edge_time(CLOCKS), step)
    data = {name: np.interp(time, run.data["time"], values) for name, values in run.data.items() if name != "time"}
    output = data["v(hp)"] - data["v(hn)"]
    width = 16 * 64
    averaged = np.convolve(output, np.ones(width) / width, mode="same")
    microseconds = time * 1e6

    figure, axes = plt.subplots(4, 1, figsize=(7, 6.5), sharex=True)
    axes[0].plot(microseconds, data["v(hp)"], linewidth=0.4, label="HP")
    axes[0].plot(microseconds, -data["v(hn)"], linewidth=0.4, label="-HN")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(microseconds, averaged, linewidth=0.8)
    # the input, delayed by the clock and a half that the DAC register and CS1 take
    onset = edge_time(SINE_START) + 1.5 * PERIOD
    axes[1].plot(microseconds, [FULL_SCALE * 0.5 * math.sin(2 * math.pi * ((value - onset) / PERIOD) / SINE_CLOCKS)
                                if value >= onset else 0.0 for value in time], linewidth=0.6, linestyle="--")
    axes[1].set_ylabel("16-clock mean, V")
    axes[2].plot(microseconds, data["v(x1.y1p)"] - data["v(x1.y1n)"], linewidth=0.5)
    axes[2].set_ylabel("y1, V")
    axes[3].plot(microseconds, data["v(x1.y2p)"] - data["v(x1.y2n)"], linewidth=0.5)
    axes[3].set_ylabel("y2, V")
    axes[3].set_xlabel("time, us")
    figure.suptitle(f"demure-bridge schematic at tt, code {TYPICAL_CODE}: half a period of 20 kHz at -6 dBFS (make sim)", fontsize=9)
    figure.tight_layout()
    PICTURE.parent.mkdir(exist_ok=True)
    figure.savefig(PICTURE, dpi=90)
    print(f"wrote {PICTURE.relative_to(ROOT)}")
    print(f"cpu_s_per_clock = {run.cpu_seconds / CLOCKS:.3f}")
    return 0


if __name__ == "__main__":
    run_bench("wave", main)
