"""In-band figures of a long bitstream, and the ideal loop that it is held against."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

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


def hann(count):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def band_share(frequencies, resolution, centre, band):
    """Share of each bin's width that lies in the band, so that the shares add up to band / resolution."""
    low = np.maximum(frequencies - resolution / 2, centre - band / 2)
    high = np.minimum(frequencies + resolution / 2, centre + band / 2)
    return np.clip(high - low, 0.0, None) / resolution


def tone_fit(values, frequency, sample_rate, window):
    """Sine at a known frequency fitted to the windowed record: amplitude, fitted sine and its two columns.

    The fit minimises the windowed residue, which is what the spectrum sees, so the noise far from
    the tone, which the window suppresses, does not pull the amplitude.
    """
    angle = 2 * np.pi * frequency / sample_rate * np.arange(values.size)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(values.size)])
    coefficients, *_ = np.linalg.lstsq(basis * window[:, None], values * window, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1])), basis[:, :2] @ coefficients[:2], basis[:, :2]


def fit_depletion(columns, window):
    """Share of a white noise's density that a fit of these columns to the windowed record takes out, bin by bin.

    The windowed noise y has the covariance C = diag(w^2), and the fit leaves (I - P) y with P the
    projection on the windowed columns, so a bin keeps F C F' - 2 Re F P C F' + F P C P F' of F C F'.
    """
    orthonormal, _ = np.linalg.qr(columns * window[:, None])
    power = window ** 2
    spectra = np.fft.rfft(orthonormal, axis=0)
    weighted = np.fft.rfft(orthonormal * power[:, None], axis=0)
    spread = orthonormal.T @ (orthonormal * power[:, None])
    cross = np.real(np.sum(spectra * weighted.conj(), axis=1))
    square = np.real(np.einsum("ki,ij,kj->k", spectra, spread, spectra.conj()))
    return (2 * cross - square) / np.sum(power)


def noise_curve(offsets, density):
    """Parabola through noise densities, fitted again without the bins far above it.

    A bin of noise lies above six times its mean density once in 400, so the bins left out hold
    spurs, which would otherwise bend the parabola. The first fit leaves out the bins above six
    times the median, and the parabola counts as no lower than the lowest quarter of the bins, so
    that the bins of a notch that it undercuts are not taken for spurs.
    """
    floor = np.percentile(density, 25)
    keep = density <= 6 * np.median(density)
    curve = np.polyfit(offsets[keep], density[keep], 2)
    for _ in range(4):
        noise = density <= 6 * np.maximum(np.polyval(curve, offsets), floor)
        if np.array_equal(noise, keep) or np.sum(noise) < 3:
            break
        keep = noise
        curve = np.polyfit(offsets[keep], density[keep], 2)
    return curve


def band_spectrum(bits, tone, sample_rate, centre, band):
    """SNDR of a record (bits or any levels) in a band around centre, the tone removed by a fit under Hann weights.

    The sine at the tone is fitted to the Hann-windowed record and taken out, and the windowed
    residue's power is summed over exactly the band, each bin by the share of its width that lies
    inside, on both sides of the spectrum. The fit also takes out the noise that lies along the
    tone, about two bins' worth, up to a fifth of the band in a 2048-bit record, so that share is
    added back. The density it is taken from is a parabola fitted over twice the band without the
    tone's bins, moved to the level of the noise that the fit leaves in those bins. The notch is the
    vertex of a parabola fitted to the residue's density over twice the band, and the harmonic the
    amplitude fitted at the alias of the third harmonic.
    """
    bits = _array(bits, "bits", 256)
    if not centre - band / 2 < tone < centre + band / 2:
        raise MeasureError(f"the tone at {tone:.6g} Hz lies outside the band")
    count = bits.size
    resolution = sample_rate / count
    if band < 8 * resolution:
        raise MeasureError(f"a band of {band:.3g} Hz holds fewer than 8 bins of {resolution:.3g} Hz")

    window = hann(count)
    values = bits - bits.mean()
    amplitude, fitted, columns = tone_fit(values, tone, sample_rate, window)
    residue = values - fitted
    density = np.abs(np.fft.rfft(residue * window)) ** 2 / (count * np.sum(window ** 2))
    frequencies = np.arange(density.size) * resolution
    share = band_share(frequencies, resolution, centre, band)
    offsets = (frequencies - centre) / band
    wide = np.abs(offsets) <= 1

    # Noise that the fit took along with the tone. It is not clipped at zero, because near the
    # notch it often falls below zero in one record, and clipping would bias the average high.
    depletion = fit_depletion(columns, window)
    lobe = np.abs(frequencies - tone) <= 2.5 * resolution
    beside = wide & ~lobe
    around = np.polyval(noise_curve(offsets[beside], density[beside]), offsets)
    kept = 1 - depletion[lobe]
    around += np.sum(density[lobe] - kept * around[lobe]) / np.sum(kept)
    taken = np.sum(share * depletion * around)

    noise = 2 * (np.sum(share * density) + taken)
    if noise <= 0:
        raise MeasureError("no noise in the band")
    sndr = 10 * math.log10(amplitude ** 2 / 2 / noise)

    curve = np.polyfit(offsets[wide], density[wide], 2)
    notch = centre - band * curve[1] / (2 * curve[0]) if curve[0] > 0 else math.nan

    alias = abs(sample_rate - 3 * tone) % sample_rate
    alias = min(alias, sample_rate - alias)
    harmonic, _, _ = tone_fit(residue, alias, sample_rate, window)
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
    window, and the noise over every other bin of exactly the band, the bins at its edges by the
    share of their width inside. The noise is then scaled by the band's bin count over the bins
    counted, which stands in for the bins under the tone at the density around them. A record so
    short that the tone's bins take more than a quarter of the band is refused. noise marks the
    bins counted as noise.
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

    window = hann(count)
    density = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    frequencies = np.arange(density.size) * resolution
    bins = np.arange(density.size)
    around = np.abs(bins - round(tone_bin)) <= guard
    share = np.where(around, 0.0, band_share(frequencies, resolution, centre, band))
    counted = np.sum(share)
    if counted < 0.75 * band / resolution:
        raise MeasureError(f"the tone's {2 * guard + 1} bins take more than a quarter of a band of "
                           f"{band / resolution:.1f} bins")
    noise = np.sum(share * density) * band / resolution / counted
    if noise <= 0:
        raise MeasureError("no noise in the band")
    sndr = 10 * math.log10(np.sum(density[around]) / noise)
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


def write_record(path, bits, phase, tone):
    """Bits of a record, one a line, under a header that names the input phase in degrees and the tone."""
    np.savetxt(path, np.asarray(bits), fmt="%d", header=f"phase_deg = {float(phase)!r}\ntone_hz = {float(tone)!r}")


def read_record(path, count, phase, tone):
    """Bits that write_record stored, refused unless they are count bits of +1 and -1 at this phase and tone."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"no record at {path}: {error.strerror}") from None
    header = dict(re.findall(r"^#\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M))
    for name, wanted in (("phase_deg", phase), ("tone_hz", tone)):
        try:
            stored = float(header[name])
        except (KeyError, ValueError):
            raise MeasureError(f"{path} names no {name} in its header") from None
        if not math.isclose(stored, wanted, rel_tol=1e-12, abs_tol=1e-9):
            raise MeasureError(f"{path} holds a record at {name} = {stored:g}, not {wanted:g}")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    try:
        bits = np.array([float(line) for line in lines])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not a bit") from None
    if bits.size != count or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise MeasureError(f"{path} holds no {count} bits of +1 and -1")
    return bits


# figures of each spectrum run that the summary reads, with the heads of its columns
SUMMARY_FIGURES = (("sndr_db", "transistors, dB"), ("model_sndr_db", "model without noise, dB"),
                   ("ideal_sndr_db", "ideal loop, dB"))


def log_figures(path, names):
    """Figures that a run printed as `name = number`, each of names exactly once and finite."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"no log at {path}: {error.strerror}") from None
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{path} prints {name} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path} prints {name} = {found[0]}, not a finite number")
        figures[name] = value
    return figures


def mean_sndr(values):
    """SNDR of several records of one tone level with their noise powers averaged, dB."""
    values = _array(values, "SNDR values", 1)
    return float(-10 * math.log10(np.mean(10 ** (-values / 10))))


def summary(folder, corners=None):
    """Each corner's spectrum runs in a signoff output folder, as rows sorted by phase.

    The runs are the benches spectrum_* under spec/, each with a folder a corner. Every bench must
    hold a log at every corner, and no two of a corner's runs may share a phase.
    """
    benches = sorted(path for path in Path(folder, "spec").glob("spectrum_*") if path.is_dir())
    if not benches:
        raise MeasureError(f"{folder} holds no runs of the spectrum benches under spec/")
    if corners is None:
        corners = sorted({path.name for bench in benches for path in bench.iterdir() if path.is_dir()})
    if not corners:
        raise MeasureError(f"the spectrum benches in {folder} hold no corner")
    names = ("phase_deg", *(name for name, _ in SUMMARY_FIGURES))
    table = {}
    for corner in corners:
        rows = [dict(log_figures(bench / corner / "command.log", names), bench=bench.name) for bench in benches]
        phases = [row["phase_deg"] for row in rows]
        if len(set(phases)) != len(phases):
            raise MeasureError(f"two spectrum runs at {corner} share an input phase")
        table[corner] = sorted(rows, key=lambda row: row["phase_deg"])
    return table


def corner_means(rows):
    """Mean over a corner's runs of each summary figure, noise powers averaged, dB."""
    return {name: mean_sndr([row[name] for row in rows]) for name, _ in SUMMARY_FIGURES}


def summary_lines(table):
    """The summary as a Markdown table: each run, then the mean over phases of each corner."""
    heads = [head for _, head in SUMMARY_FIGURES]
    lines = ["| corner | phase, deg | " + " | ".join(heads) + " | model above transistors, dB |",
             "|---" * (len(heads) + 3) + "|"]
    for corner, rows in table.items():
        for row in rows:
            values = [row[name] for name, _ in SUMMARY_FIGURES]
            lines.append(f"| {corner} | {row['phase_deg']:g} | " + " | ".join(f"{value:.2f}" for value in values)
                         + f" | {values[1] - values[0]:.2f} |")
        means = list(corner_means(rows).values())
        lines.append(f"| {corner} | mean of {len(rows)} | " + " | ".join(f"{value:.2f}" for value in means)
                     + f" | {means[1] - means[0]:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.inband")
    commands = parser.add_subparsers(dest="command", required=True)
    reader = commands.add_parser("summary", help="SNDR of the spectrum runs in a signoff output folder, "
                                 "each phase and the mean over phases of each corner")
    reader.add_argument("folder")
    reader.add_argument("--corners", help="these corners, with commas between them, in this order")
    args = parser.parse_args(argv)
    try:
        table = summary(args.folder, args.corners.split(",") if args.corners else None)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary_lines(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
