"""In-band figures of a long bitstream, and the ideal loop that it is held against."""

import math
from dataclasses import dataclass

import numpy as np

from ridbp.measure import MeasureError, _array


@dataclass
class Spectrum:
    sndr_db: float
    tone: float
    notch_hz: float
    harmonic_dbc: float


def ideal_loop(amplitude, frequency, count, sample_rate, phase=0.4):
    """Bits of the one-bit loop of H(z) = 1/(z^2 + 1), as error feedback with NTF = 1 + z^-2."""
    if count < 1 or not 0 < frequency < sample_rate / 2:
        raise MeasureError("the ideal loop needs a positive length and a tone below Nyquist")
    drive = amplitude * np.sin(2 * np.pi * frequency / sample_rate * np.arange(count) + phase)
    errors = np.zeros(count + 2)
    bits = np.empty(count)
    for index in range(count):
        state = drive[index] + errors[index]
        bits[index] = 1.0 if state >= 0 else -1.0
        errors[index + 2] = bits[index] - state
    return bits


def tone_fit(values, frequency, sample_rate):
    """Least-squares sine at a known frequency: amplitude and the fitted waveform."""
    n = np.arange(values.size)
    angle = 2 * np.pi * frequency / sample_rate * n
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(values.size)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(weights[0], weights[1])), basis[:, :2] @ weights[:2]


def band_spectrum(bits, tone, sample_rate, centre, band):
    """SNDR of a record (bits or any levels) in a band around centre, the tone removed by a least-squares fit.

    The residue after the fit is Hann-windowed, and its power in the band is
    summed over both sides of the spectrum. The notch is the vertex of a
    parabola fitted to the residue's power density over twice the band, and the
    harmonic is the fitted amplitude at the alias of the third harmonic.
    """
    bits = _array(bits, "bits", 256)
    if not centre - band / 2 < tone < centre + band / 2:
        raise MeasureError(f"the tone at {tone:.6g} Hz lies outside the band")
    count = bits.size
    resolution = sample_rate / count
    if band < 8 * resolution:
        raise MeasureError(f"a band of {band:.3g} Hz holds fewer than 8 bins of {resolution:.3g} Hz")

    amplitude, fitted = tone_fit(bits - bits.mean(), tone, sample_rate)
    residue = bits - bits.mean() - fitted
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    density = np.abs(np.fft.rfft(residue * window)) ** 2 / (count * np.sum(window ** 2))
    frequencies = np.arange(density.size) * resolution

    inside = np.abs(frequencies - centre) <= band / 2
    noise = 2 * np.sum(density[inside])
    if noise <= 0:
        raise MeasureError("no noise in the band")
    sndr = 10 * math.log10(amplitude ** 2 / 2 / noise)

    wide = np.abs(frequencies - centre) <= band
    offset = (frequencies[wide] - centre) / band
    curve = np.polyfit(offset, density[wide], 2)
    notch = centre - band * curve[1] / (2 * curve[0]) if curve[0] > 0 else math.nan

    alias = abs(sample_rate - 3 * tone) % sample_rate
    alias = min(alias, sample_rate - alias)
    harmonic, _ = tone_fit(bits - bits.mean(), alias, sample_rate)
    return Spectrum(sndr, amplitude, float(notch), 20 * math.log10(max(harmonic, 1e-12) / amplitude))


@dataclass
class HannSpectrum:
    sndr_db: float
    frequencies: np.ndarray
    density: np.ndarray
    noise: np.ndarray


def hann_sndr(bits, tone, sample_rate, centre, band, guard=3):
    """SNDR of a coherent tone in a band, from a Hann-windowed DFT of the whole record.

    The tone's power is summed over its bin and `guard` bins each side, the main lobe of the
    window, and the noise over every other bin of the band. noise marks the bins counted as noise.
    """
    bits = _array(bits, "bits", 256)
    count = bits.size
    resolution = sample_rate / count
    if not centre - band / 2 < tone < centre + band / 2:
        raise MeasureError(f"the tone at {tone:.6g} Hz lies outside the band")
    if band < 8 * resolution:
        raise MeasureError(f"a band of {band:.3g} Hz holds fewer than 8 bins of {resolution:.3g} Hz")
    tone_bin = tone / resolution
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise MeasureError(f"the tone at {tone:.9g} Hz is not coherent with {count} samples")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    density = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    frequencies = np.arange(density.size) * resolution
    bins = np.arange(density.size)
    around = np.abs(bins - round(tone_bin)) <= guard
    inside = np.abs(frequencies - centre) <= band / 2
    noise = inside & ~around
    if np.sum(density[noise]) <= 0:
        raise MeasureError("no noise in the band")
    sndr = 10 * math.log10(np.sum(density[around]) / np.sum(density[noise]))
    return HannSpectrum(sndr, frequencies, density, ~around)


def least_noise(spectra, centre, band):
    """Frequency of least noise within twice the band, from one or more spectra of one length.

    The noise densities (tone bins left out) are averaged and a parabola fitted over twice the
    band; its vertex is the notch.
    """
    if not spectra:
        raise MeasureError("no spectra")
    frequencies = spectra[0].frequencies
    if any(item.frequencies.shape != frequencies.shape for item in spectra):
        raise MeasureError("the spectra differ in length")
    wide = np.abs(frequencies - centre) <= band
    total = np.zeros(frequencies.size)
    counts = np.zeros(frequencies.size)
    for item in spectra:
        total += np.where(item.noise, item.density, 0.0)
        counts += item.noise
    keep = wide & (counts > 0)
    offset = (frequencies[keep] - centre) / band
    curve = np.polyfit(offset, total[keep] / counts[keep], 2)
    if curve[0] <= 0:
        return math.nan
    return float(centre - band * curve[1] / (2 * curve[0]))
