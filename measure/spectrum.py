"""Output spectrum and SNDR."""

import math
import os
from typing import NamedTuple

import numpy as np

from measure import MeasureError

# four-term Blackman-Harris, 92 dB sidelobes
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
# bins each side of a tone that hold its main lobe
LOBE = 4
# bins 0 to DC_BINS - 1 are DC and its leakage
DC_BINS = 5
HARMONICS = (2, 3, 4, 5)
# fewer band bins leave the noise to a handful of correlated bins
MIN_BAND_BINS = 32
# a tone must stand this far above the noise in its own bins
MIN_TONE_DB = 10.0


class ToneAnalysis(NamedTuple):
    level_dbfs: float
    sndr_db: float
    snr_db: float
    noise_vrms: float


def read_record(path, column="out_v"):
    """One column of a loop record (header line `# clock code q y1_v y2_v out_v`) as an array."""
    return read_columns(path, [column])[column]


def read_columns(path, columns):
    """Named columns of a loop record as arrays, from one pass over the file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing, no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()

    # find the column in the header
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: no header line starting with #")
    names = lines[0][1:].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header names a column twice: {names}")
    for column in columns:
        if column not in names:
            raise MeasureError(f"{path}: no column {column!r} in the header {names}")
    indices = [names.index(column) for column in columns]

    # parse every row in full
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: a value is not finite in {line.strip()!r}")
        values.append([row[index] for index in indices])
    if not values:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(values)
    return {column: table[:, place] for place, column in enumerate(columns)}


def coherent_tone(clocks, rate, target):
    """Frequency nearest target with an odd number of whole cycles in the record, and that count."""
    if not isinstance(clocks, (int, np.integer)) or clocks < 8:
        raise MeasureError(f"a record of {clocks!r} clocks is too short for a tone")
    if not rate > 0 or not 0 < target < rate / 2:
        raise MeasureError(f"tone {target!r} Hz does not lie between DC and half the rate {rate!r} Hz")

    # take the odd count nearest the exact one, below Nyquist
    cycles = 2 * int(math.floor(target * clocks / rate / 2)) + 1
    while 2 * cycles >= clocks:
        cycles -= 2
    return cycles * rate / clocks, cycles


def window(length):
    """Periodic four-term Blackman-Harris window, which puts a coherent tone in exactly 7 bins."""
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))


def check_record(samples, rate, band, full_scale):
    """Samples as a finite float array, after checking the record's scale and band."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record is not one row of finite numbers")
    if not rate > 0 or not full_scale > 0:
        raise MeasureError(f"rate {rate!r} Hz and full scale {full_scale!r} V must be positive")
    if not 0 < band <= rate / 2:
        raise MeasureError(f"band {band!r} Hz does not lie between DC and half the rate {rate!r} Hz")
    if band * len(samples) / rate < MIN_BAND_BINS:
        raise MeasureError(
            f"{len(samples)} samples at {rate:g} Hz give {band * len(samples) / rate:.1f} bins "
            f"in the {band:g} Hz band, fewer than {MIN_BAND_BINS}")
    return samples


def power_spectrum(samples):
    """Windowed one-sided spectrum in V^2 a bin, scaled so that a tone's lobe sums to its power.

    Dividing by the window's noise bandwidth makes a white noise's bins sum to its power too.
    """
    weights = window(len(samples))
    noise_bandwidth = len(samples) * np.sum(weights ** 2) / np.sum(weights) ** 2
    spectrum = np.abs(np.fft.rfft(samples * weights)) ** 2
    spectrum *= 2 / np.sum(weights) ** 2 / noise_bandwidth
    spectrum[0] /= 2
    return spectrum


def folded_bin(frequency_bin, length):
    """Bin where a frequency lands after sampling, from 0 to length / 2."""
    frequency_bin %= length
    return min(frequency_bin, length - frequency_bin)


def tone_analysis(samples, rate, cycles, band, full_scale):
    """Level in dBFS, SNDR and SNR in dB, and in-band noise in V rms, of a coherent tone.

    The noise density is the mean of the in-band bins from bin DC_BINS on, less the lobes of the
    tone and of harmonics 2 to 5. The noise is that density over the whole band, so the bins left
    out (DC, tone, harmonics) count at the average density. For SNDR the harmonics' in-band bins
    are added as they are.
    """
    samples = check_record(samples, rate, band, full_scale)
    length = len(samples)
    if not isinstance(cycles, (int, np.integer)):
        raise MeasureError(f"cycle count {cycles!r} is not a whole number")
    band_bins = band * length / rate
    last = int(math.floor(band_bins))
    if cycles - LOBE < DC_BINS or cycles + LOBE > last:
        raise MeasureError(
            f"tone at bin {cycles} ({cycles * rate / length:g} Hz) is outside the band, "
            f"its lobe must lie in bins {DC_BINS} to {last}")

    # split the band into signal, harmonic and noise bins
    spectrum = power_spectrum(samples)
    tone = np.zeros(len(spectrum), dtype=bool)
    tone[cycles - LOBE:cycles + LOBE + 1] = True
    harmonic = np.zeros(len(spectrum), dtype=bool)
    for order in HARMONICS:
        centre = folded_bin(order * cycles, length)
        harmonic[max(0, centre - LOBE):centre + LOBE + 1] = True
    in_band = np.zeros(len(spectrum), dtype=bool)
    in_band[DC_BINS:last + 1] = True
    distortion = in_band & harmonic & ~tone
    noise_only = in_band & ~harmonic & ~tone
    if np.count_nonzero(noise_only) < MIN_BAND_BINS // 2:
        raise MeasureError(f"only {np.count_nonzero(noise_only)} noise bins are left in the band")

    # sum the tone and harmonics, and spread the noise density over the band
    signal = float(np.sum(spectrum[tone]))
    density = float(np.mean(spectrum[noise_only]))
    noise = density * band_bins
    noise_and_distortion = density * (band_bins - np.count_nonzero(distortion)) + float(np.sum(spectrum[distortion]))

    # reject a record whose tone is lost in the noise under it
    if not noise > 0:
        raise MeasureError("the band holds no noise at all, so its SNDR is not defined")
    noise_under_tone = noise / band_bins * np.count_nonzero(tone)
    if signal < noise_under_tone * 10 ** (MIN_TONE_DB / 10):
        raise MeasureError(
            f"no tone at bin {cycles}: its bins hold {signal:.3g} V^2 against {noise_under_tone:.3g} V^2 of noise")

    return ToneAnalysis(
        level_dbfs=10 * math.log10(signal / (full_scale ** 2 / 2)),
        sndr_db=10 * math.log10(signal / noise_and_distortion),
        snr_db=10 * math.log10(signal / noise),
        noise_vrms=math.sqrt(noise),
    )


def tone_level(samples, rate, frequency, band, full_scale):
    """Level in dBFS of a spur at any in-band frequency, coherent or not.

    The spur's sine and cosine are fitted to the windowed spectrum in the main lobe around its
    nearest bin, together with DC where the lobe reaches DC's bins. A plain sum of the lobe would read
    a few mV of offset as the spur once the spur lies within four bins of DC (217 Hz over 65536
    samples at 6.4 MHz sits at bin 2.2), and it would also fold in the spur's own negative image.
    """
    samples = check_record(samples, rate, band, full_scale)
    length = len(samples)
    position = frequency * length / rate
    if not 2 <= position <= band * length / rate:
        raise MeasureError(
            f"spur at {frequency!r} Hz must lie between 2 bins ({2 * rate / length:g} Hz) and the band's edge {band:g} Hz")

    # take the lobe's bins of the record and of each fitted component
    weights = window(length)
    centre = int(round(position))
    lobe = slice(max(0, centre - LOBE), centre + LOBE + 1)
    phase = 2 * np.pi * frequency * np.arange(length) / rate
    components = [np.cos(phase), np.sin(phase)]
    if lobe.start < LOBE:
        components.append(np.ones(length))
    columns = [np.fft.rfft(weights * component)[lobe] for component in components]
    measured = np.fft.rfft(weights * samples)[lobe]

    # solve the real least-squares problem over real and imaginary parts
    matrix = np.concatenate([np.stack([column.real for column in columns], axis=1),
                             np.stack([column.imag for column in columns], axis=1)])
    target = np.concatenate([measured.real, measured.imag])
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(columns):
        raise MeasureError(f"the spur at {frequency:g} Hz cannot be told from DC in {length} samples")
    amplitude = math.hypot(solution[0], solution[1])
    if amplitude <= 0:
        raise MeasureError(f"the spur at {frequency:g} Hz fitted to zero")
    return 20 * math.log10(amplitude / full_scale)
