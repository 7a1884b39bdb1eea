import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import coherent_tone, read_columns, read_record, tone_analysis, tone_level

CASES = Path(__file__).parent / "cases"
CLOCKS = 65536
RATE = 6.4e6
BAND = 20e3
FULL_SCALE = 0.9
AMPLITUDE = 0.45
SEEDS = range(1, 17)


def known_band_noise(rms):
    """White noise power in the band, from its variance and the band's share of Nyquist."""
    return rms ** 2 * BAND / (RATE / 2)


# white noise that puts a -6 dBFS sine at 70 dB SNDR in the band, and an output offset
OFFSET = 3e-3
NOISE_RMS = math.sqrt(AMPLITUDE ** 2 / 2 / 1e7 / (BAND / (RATE / 2)))
TONE, CYCLES = coherent_tone(CLOCKS, RATE, 1e3)
TIME = np.arange(CLOCKS) / RATE


def record(seed, amplitude=AMPLITUDE, harmonic=0.0):
    noise = np.random.default_rng(seed).standard_normal(CLOCKS) * NOISE_RMS
    phase = 2 * np.pi * TONE * TIME + 0.4
    return OFFSET + amplitude * np.sin(phase) + harmonic * np.sin(2 * phase + 1.1) + noise


def test_coherent_tone():
    # 1 kHz is 10.24 cycles, so 11 cycles at 1074.2 Hz
    assert coherent_tone(CLOCKS, RATE, 1e3) == (pytest.approx(11 * RATE / CLOCKS), 11)
    assert coherent_tone(CLOCKS, RATE, 3e3)[1] == 31
    assert coherent_tone(CLOCKS, RATE, 2 * RATE / CLOCKS)[1] in (1, 3)
    for target in (0.0, -1e3, RATE / 2):
        with pytest.raises(MeasureError):
            coherent_tone(CLOCKS, RATE, target)


def test_sndr_of_sine_in_white_noise():
    # one record's band noise scatters by about 0.5 dB, so 16 records are averaged
    known_signal = AMPLITUDE ** 2 / 2
    known_sndr = 10 * math.log10(known_signal / known_band_noise(NOISE_RMS))
    known_level = 20 * math.log10(AMPLITUDE / FULL_SCALE)
    results = [tone_analysis(record(seed), RATE, CYCLES, BAND, FULL_SCALE) for seed in SEEDS]
    for result in results:
        assert result.level_dbfs == pytest.approx(known_level, abs=0.1)
        assert result.sndr_db == pytest.approx(known_sndr, abs=2.0)
        assert result.snr_db == pytest.approx(result.sndr_db, abs=1.0)
    mean_noise = np.mean([result.noise_vrms ** 2 for result in results])
    assert 10 * math.log10(known_signal / mean_noise) == pytest.approx(known_sndr, abs=0.5)
    assert np.mean([result.sndr_db for result in results]) == pytest.approx(known_sndr, abs=0.5)
    assert math.sqrt(mean_noise) == pytest.approx(math.sqrt(known_band_noise(NOISE_RMS)), rel=0.06)


def test_half_amplitude_reads_6_db_lower():
    full = tone_analysis(record(1), RATE, CYCLES, BAND, FULL_SCALE)
    half = tone_analysis(record(1, amplitude=AMPLITUDE / 2), RATE, CYCLES, BAND, FULL_SCALE)
    assert half.level_dbfs == pytest.approx(20 * math.log10(AMPLITUDE / 2 / FULL_SCALE), abs=0.1)
    assert full.level_dbfs - half.level_dbfs == pytest.approx(6.02, abs=0.05)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.1)


def test_second_harmonic_lowers_sndr_not_snr():
    # a -40 dBc second harmonic, far above the band noise
    harmonic = AMPLITUDE / 100
    known_sndr = 10 * math.log10((AMPLITUDE ** 2 / 2) / (known_band_noise(NOISE_RMS) + harmonic ** 2 / 2))
    clean = tone_analysis(record(2), RATE, CYCLES, BAND, FULL_SCALE)
    distorted = tone_analysis(record(2, harmonic=harmonic), RATE, CYCLES, BAND, FULL_SCALE)
    assert distorted.sndr_db == pytest.approx(known_sndr, abs=0.2)
    assert clean.sndr_db - distorted.sndr_db > 25
    assert distorted.snr_db == pytest.approx(clean.snr_db, abs=0.01)
    assert distorted.noise_vrms == pytest.approx(clean.noise_vrms, rel=1e-3)


def test_spur_at_217_hz_beside_offset_and_tone():
    # a -60 dBFS spur at bin 2.2, inside the main lobe of the 3 mV offset
    known_level = -60.0
    spur = FULL_SCALE * 10 ** (known_level / 20)
    for seed, phase in zip(SEEDS, np.linspace(0, 2 * np.pi, 8, endpoint=False)):
        samples = record(seed) + spur * np.sin(2 * np.pi * 217 * TIME + phase)
        assert tone_level(samples, RATE, 217, BAND, FULL_SCALE) == pytest.approx(known_level, abs=0.5)


def test_spur_limits():
    samples = record(3)
    for frequency in (50.0, 25e3):
        with pytest.raises(MeasureError):
            tone_level(samples, RATE, frequency, BAND, FULL_SCALE)


def test_tone_analysis_rejects_bad_records():
    samples = record(4)
    # too short for the band
    with pytest.raises(MeasureError):
        tone_analysis(samples[:4096], RATE, 1, BAND, FULL_SCALE)
    # tone above the band or in the DC bins
    for cycles in (301, 3):
        with pytest.raises(MeasureError):
            tone_analysis(samples, RATE, cycles, BAND, FULL_SCALE)
    # noise alone
    with pytest.raises(MeasureError):
        tone_analysis(samples - AMPLITUDE * np.sin(2 * np.pi * TONE * TIME + 0.4), RATE, CYCLES, BAND, FULL_SCALE)
    # a value that is not finite
    samples[100] = np.nan
    with pytest.raises(MeasureError):
        tone_analysis(samples, RATE, CYCLES, BAND, FULL_SCALE)


def test_read_record():
    values = read_record(CASES / "loop_record.txt")
    assert values.shape == (8,)
    assert values[1] == pytest.approx(0.8612) and values[5] == pytest.approx(-0.8794)
    assert read_record(CASES / "loop_record.txt", "code")[4] == -1


def test_read_columns_in_one_pass():
    columns = read_columns(CASES / "loop_record.txt", ["y1_v", "out_v"])
    assert columns["y1_v"][1] == pytest.approx(0.0213) and columns["out_v"][1] == pytest.approx(0.8612)
    with pytest.raises(MeasureError):
        read_columns(CASES / "loop_record.txt", ["out_v", "y3_v"])


@pytest.mark.parametrize("change", [
    ("0.8612", "0.86x2"),
    ("1 1 1 0.0213 0.0053 0.8612", "1 1 1 0.0213 0.0053"),
    ("y2_v out_v", "y2_v out"),
    ("# clock code q y1_v y2_v out_v\n", ""),
    ("0.8875", "nan"),
    ("0.0427", "inf"),
])
def test_garbled_record_fails(tmp_path, change):
    text = (CASES / "loop_record.txt").read_text()
    assert change[0] in text
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace(*change))
    with pytest.raises(MeasureError):
        read_record(garbled)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_record(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("# clock code q y1_v y2_v out_v\n")
    with pytest.raises(MeasureError):
        read_record(empty)
