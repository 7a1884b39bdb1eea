"""SNDR, dynamic range and supply ripple on the loop model at one corner."""

import os
from pathlib import Path

from loop.run import FULL_SCALE, PERIOD, codes_for, run_bench
from measure.spectrum import coherent_tone, tone_analysis, tone_level
from model.characterise import characterise, trim_for_model
from model.run import ModelRun, simulate_model
from model.stimulus import tone_codes

RATE = 1 / PERIOD
BAND = 20e3
CLOCKS = 2 ** 16
SETTLE = 2048
TONE_HZ = 1e3
LEVEL_DBFS = -6.0
SMALL_DBFS = -60.0
# 100 mV peak on PVDD, with the input at +1/2 of full scale
RIPPLE_V = 0.1
RIPPLE_HZ = [217.0, 1000.0]
RIPPLE_LEVEL = 0.5
SEED = 1


def tone_run(name, level_dbfs, cycles, matched=False):
    amplitude = 10 ** (level_dbfs / 20)
    return ModelRun(name, tone_codes(SETTLE + CLOCKS, cycles, CLOCKS, amplitude), noise=True, seed=SEED,
                    matched=matched)


def ripple_run(frequency):
    return ModelRun(f"ripple_{frequency:g}hz", codes_for(RIPPLE_LEVEL, SETTLE + CLOCKS), noise=True, seed=SEED,
                    ripple_v=RIPPLE_V, ripple_hz=frequency)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    reference = float(os.environ["SIGNOFF_VREF"])
    corner = os.environ.get("SIGNOFF_CORNER")

    # trim the model as the chip is trimmed, then characterise every block at the corner
    print(f"model_audio at {corner}: trim and block characterisation", flush=True)
    code = trim_for_model(folder)
    print(f"trim_code = {code}")
    parameters = characterise(folder, code, mismatch=True)
    for name in ("rf_pn", "cancel_pn", "cs1_pn"):
        print(f"{name}_pct = {100 * parameters[name]:.4f}")
    print(f"noise_inband_uv = {1e6 * parameters['noise_inband_v']:.3f}")
    print("noise: estimated from .noise of the blocks, injected into the model with fixed seeds")

    # a -6 dBFS tone, a -60 dBFS tone for the dynamic range, and supply ripple at +1/2
    frequency, cycles = coherent_tone(CLOCKS, RATE, TONE_HZ)
    print(f"model runs: {frequency:.2f} Hz tone over {CLOCKS} clocks after {SETTLE}, "
          "four-term Blackman-Harris window", flush=True)
    runs = [tone_run("tone_6dbfs", LEVEL_DBFS, cycles), tone_run("tone_60dbfs", SMALL_DBFS, cycles),
            tone_run("tone_6dbfs_matched", LEVEL_DBFS, cycles, matched=True),
            tone_run("tone_60dbfs_matched", SMALL_DBFS, cycles, matched=True)]
    runs += [ripple_run(frequency) for frequency in RIPPLE_HZ]
    done = simulate_model(runs, folder, parameters, supply, reference)

    # the worst mismatch sample, then both sides matched
    for suffix, large_run, small_run in (("", done[0], done[1]), ("_matched", done[2], done[3])):
        large = tone_analysis(large_run.record["out_v"][SETTLE:], RATE, cycles, BAND, FULL_SCALE)
        small = tone_analysis(small_run.record["out_v"][SETTLE:], RATE, cycles, BAND, FULL_SCALE)
        print(f"tone_level{suffix}_dbfs = {large.level_dbfs:.3f}")
        print(f"sndr{suffix}_db = {large.sndr_db:.2f}")
        print(f"snr{suffix}_db = {large.snr_db:.2f}")
        print(f"noise_out{suffix}_uv = {1e6 * large.noise_vrms:.3f}")
        # dynamic range: the small tone's SNR plus its distance from full scale
        print(f"small_level{suffix}_dbfs = {small.level_dbfs:.3f}")
        print(f"dr{suffix}_db = {small.snr_db - small.level_dbfs:.2f}")
    for frequency, run in zip(RIPPLE_HZ, done[4:]):
        level = tone_level(run.record["out_v"][SETTLE:], RATE, frequency, BAND, FULL_SCALE)
        print(f"ripple_{'1k' if frequency == 1000.0 else f'{frequency:g}'}_dbfs = {level:.2f}")
    swing = max(float(abs(run.record["y1_v"]).max()) for run in done)
    print(f"y1_peak_v = {swing:.4f}")
    return 0


if __name__ == "__main__":
    run_bench("model_audio", main)
