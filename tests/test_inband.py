import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ridbp import coeffs, inband, model
from ridbp.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
RATE = 200e6
CENTRE = 50e6
BAND = 1e6
COUNT = 8192
TONE = CENTRE + 3 * RATE / 4096


def sine(amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency / RATE * np.arange(COUNT) + phase)


def test_known_interferer_sets_the_sndr():
    values = sine(0.5, TONE) + sine(0.005, CENTRE - 0.3e6, 1.0)
    found = inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)
    assert found.sndr_db == pytest.approx(40.0, abs=0.02)
    assert found.tone == pytest.approx(0.5, rel=1e-4)


def test_interferer_outside_the_band_is_not_counted():
    # at 0.8 MHz from the centre it lies outside a 1 MHz band, and inside a band twice as wide
    values = sine(0.5, TONE) + sine(0.005, CENTRE + 0.8e6) + sine(5e-5, CENTRE - 0.2e6)
    found = inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)
    wide = inband.band_spectrum(values, TONE, RATE, CENTRE, 2 * BAND)
    assert found.sndr_db == pytest.approx(80.0, abs=0.1)
    assert wide.sndr_db == pytest.approx(40.0, abs=0.02)


def test_third_harmonic_alias():
    alias = RATE - 3 * TONE
    values = sine(0.5, TONE) + sine(0.0025, alias, 0.3)
    found = inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)
    assert found.harmonic_dbc == pytest.approx(20 * math.log10(0.0025 / 0.5), abs=0.1)


@pytest.mark.parametrize("shift", [0.3e6, -0.3e6])
def test_notch_follows_shaped_noise(shift):
    # white noise through 1 - 2 cos(theta) z^-1 + z^-2, which has its zeros at the notch
    count = 16 * COUNT
    notch = CENTRE + shift
    theta = 2 * np.pi * notch / RATE
    white = np.random.default_rng(7).standard_normal(count)
    shaped = white.copy()
    shaped[1:] -= 2 * math.cos(theta) * white[:-1]
    shaped[2:] += white[:-2]
    values = 0.01 * shaped + 0.5 * np.sin(2 * np.pi * TONE / RATE * np.arange(count))
    found = inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)
    assert found.notch_hz == pytest.approx(notch, abs=50e3)


def test_ideal_loop_shapes_its_noise_away_from_the_band():
    amplitude = 0.5
    bits = inband.ideal_loop(amplitude, TONE, 16384 + 200, RATE)[200:]
    assert set(np.unique(bits)) == {-1.0, 1.0}
    found = inband.band_spectrum(bits, TONE, RATE, CENTRE, BAND)
    assert found.tone == pytest.approx(amplitude, rel=0.02)
    assert 50 < found.sndr_db < 62
    assert abs(found.notch_hz - CENTRE) < 0.2e6


@pytest.mark.parametrize("values", [
    np.zeros(100),
    np.full(COUNT, np.nan),
    np.ones((64, 64)),
])
def test_garbled_record_fails(values):
    with pytest.raises(MeasureError):
        inband.band_spectrum(values, TONE, RATE, CENTRE, BAND)


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasureError):
        inband.band_spectrum(sine(0.5, CENTRE + 2e6), CENTRE + 2e6, RATE, CENTRE, BAND)


def test_band_narrower_than_the_resolution_fails():
    with pytest.raises(MeasureError):
        inband.band_spectrum(sine(0.5, TONE)[:512], TONE, RATE, CENTRE, BAND)


LONG = 65536
RESOLUTION = RATE / LONG
COHERENT = CENTRE + 49 * RESOLUTION
# hann_sndr leaves out the tone's seven bins and scales the rest of the band up to its whole width
LEFT_OUT_DB = 10 * math.log10(BAND / RESOLUTION / (BAND / RESOLUTION - 7))


def long_sine(amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency / RATE * np.arange(LONG) + phase)


def test_hann_sndr_of_a_known_interferer():
    values = long_sine(0.5, COHERENT) + long_sine(0.005, CENTRE - 0.3e6, 1.0)
    found = inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND).sndr_db
    assert found == pytest.approx(40.0 - LEFT_OUT_DB, abs=0.01)


@pytest.mark.parametrize("offset, counted", [(0.45e6, True), (-0.45e6, True), (0.55e6, False), (-0.55e6, False)])
def test_hann_sndr_band_edges(offset, counted):
    # a band twice as wide would count the interferers at 0.55 MHz, one half as wide would miss 0.45 MHz
    values = long_sine(0.5, COHERENT) + long_sine(0.005, CENTRE + offset, 0.7) + long_sine(5e-5, CENTRE + 0.1e6)
    found = inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND).sndr_db
    if counted:
        assert found == pytest.approx(40.0 - LEFT_OUT_DB, abs=0.01)
    else:
        assert found == pytest.approx(80.0 - LEFT_OUT_DB, abs=0.05)


def test_hann_sndr_leaves_out_only_the_tone():
    # an interferer six bins from the tone has its main lobe outside the tone's and is counted
    values = long_sine(0.5, COHERENT) + long_sine(0.005, COHERENT + 6 * RESOLUTION, 0.2)
    found = inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND).sndr_db
    assert found == pytest.approx(40.0 - LEFT_OUT_DB, abs=0.01)


@pytest.mark.parametrize("tone", [CENTRE + 49.5 * RESOLUTION, CENTRE + 0.6e6])
def test_hann_sndr_refuses_a_tone_it_cannot_measure(tone):
    with pytest.raises(MeasureError):
        inband.hann_sndr(long_sine(0.5, tone), tone, RATE, CENTRE, BAND)


def test_hann_sndr_refuses_garbled_bits():
    values = long_sine(0.5, COHERENT)
    values[10] = np.nan
    with pytest.raises(MeasureError):
        inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND)


@pytest.mark.parametrize("shift", [0.2e6, -0.2e6])
def test_least_noise_follows_the_notch_of_several_spectra(shift):
    theta = 2 * np.pi * (CENTRE + shift) / RATE
    spectra = []
    for seed, offset in enumerate((-81, 49)):
        white = np.random.default_rng(seed).standard_normal(LONG)
        shaped = white.copy()
        shaped[1:] -= 2 * np.cos(theta) * white[:-1]
        shaped[2:] += white[:-2]
        tone = CENTRE + offset * RESOLUTION
        spectra.append(inband.hann_sndr(long_sine(1.0, tone) + 0.01 * shaped, tone, RATE, CENTRE, BAND))
    assert inband.least_noise(spectra, CENTRE, BAND) == pytest.approx(CENTRE + shift, abs=0.03e6)


def test_least_noise_needs_spectra():
    with pytest.raises(MeasureError):
        inband.least_noise([], CENTRE, BAND)


@pytest.mark.parametrize("side", [1, -1])
def test_band_edge_bin_counts_its_share(side):
    # In 2048 bits the band spans 10.24 bins, and its edge cuts the bin 5 from the centre at 62%.
    # A coherent interferer there spreads its power over bins 4, 5 and 6 as 1/6, 2/3 and 1/6 under
    # Hann, of which 1/6 + 0.62 * 2/3 is counted; whole bins would count 5/6.
    count = 2048
    step = RATE / count
    edge = CENTRE + side * 5 * step
    tone = CENTRE + 1.3 * step
    times = np.arange(count)
    values = 0.5 * np.sin(2 * np.pi * tone / RATE * times) + 0.005 * np.sin(2 * np.pi * edge / RATE * times + 0.4)
    share = BAND / 2 / step - 4.5
    found = inband.band_spectrum(values, tone, RATE, CENTRE, BAND).sndr_db
    assert found == pytest.approx(40.0 - 10 * math.log10(1 / 6 + share * 2 / 3), abs=0.02)


def test_band_shares_add_up_to_the_band():
    for count in (2048, 8192, 65536):
        step = RATE / count
        frequencies = np.arange(count // 2 + 1) * step
        share = inband.band_share(frequencies, step, CENTRE, BAND)
        assert np.sum(share) == pytest.approx(BAND / step, rel=1e-12)
        assert np.all((share >= 0) & (share <= 1))


def unweighted_sndr(bits, tone):
    """The former routine: the tone fitted without weights, and every bin within half the band counted whole."""
    count = bits.size
    values = bits - bits.mean()
    angle = 2 * np.pi * tone / RATE * np.arange(count)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count)])
    fitted, *_ = np.linalg.lstsq(basis, values, rcond=None)
    window = inband.hann(count)
    residue = (values - basis[:, :2] @ fitted[:2]) * window
    density = np.abs(np.fft.rfft(residue)) ** 2 / (count * np.sum(window ** 2))
    inside = np.abs(np.arange(density.size) * RATE / count - CENTRE) <= BAND / 2
    return 10 * math.log10(math.hypot(fitted[0], fitted[1]) ** 2 / 2 / (2 * np.sum(density[inside])))


BENCH_TONE = 50.146484375e6


@pytest.fixture(scope="module")
def long_records(tmp_path_factory):
    """Four 65536-bit records of the model with ideal blocks at -6 dBFS, at four input phases.

    The model carries input noise at the design's estimate of 110 nV/rtHz, which dithers the loop.
    A loop without noise keeps idle tones, and one near a band edge moves by its whole power
    between the bins of a short record and those of a long one, so the segments of a noiseless
    record scatter by up to 4 dB about the whole record with any routine.
    """
    folder = tmp_path_factory.mktemp("long")
    values = dict(model.ideal_parameters(), noise_density=110e-9)

    def record(index):
        bits, *_ = model.run(values, folder / str(index), BENCH_TONE, coeffs.FULL_SCALE / 2, LONG + 200,
                             seed=index + 1, phase=index * math.pi / 4)
        return bits[200:]

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(record, range(4)))


def segment_and_whole_db(records, routine):
    """SNDR of the whole records and of their 2048-bit segments, overlapping by half, noise powers averaged."""
    whole = [routine(bits, BENCH_TONE) for bits in records]
    parts = [routine(bits[start:start + 2048], BENCH_TONE) for bits in records
             for start in range(0, bits.size - 2047, 1024)]
    return inband.mean_sndr(parts), inband.mean_sndr(whole)


def test_segments_agree_with_the_whole_record(long_records):
    def weighted(bits, tone):
        return inband.band_spectrum(bits, tone, RATE, CENTRE, BAND).sndr_db

    parts, whole = segment_and_whole_db(long_records, weighted)
    assert 50 < whole < 56
    assert parts == pytest.approx(whole, abs=0.5)

    # the unweighted fit lets the shaped noise outside the band into the tone, and reads low
    former_parts, former_whole = segment_and_whole_db(long_records, unweighted_sndr)
    assert former_whole == pytest.approx(whole, abs=0.1)
    assert former_parts < whole - 2.0


def test_fit_takes_two_bins_of_white_noise_under_hann():
    # the windowed sine and cosine each take out n sum(w^4) / sum(w^2)^2 = 35/36 of a bin
    count = 2048
    angle = 2 * np.pi * (CENTRE + 1.3 * RATE / count) / RATE * np.arange(count)
    depletion = inband.fit_depletion(np.column_stack([np.cos(angle), np.sin(angle)]), inband.hann(count))
    assert np.sum(depletion) == pytest.approx(2 * 35 / 36, rel=0.01)
    assert np.sum(depletion[np.abs(np.arange(depletion.size) - 513.3) > 3]) == pytest.approx(0, abs=0.01)


def white_noise_sndr(amplitude, sigma):
    return 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * BAND / RATE))


def test_short_records_of_white_noise_read_its_level():
    # 256 records of 2048 bits; the fit takes 19% of their band noise, and reads 0.9 dB high unless
    # that share is added back
    generator = np.random.default_rng(11)
    count = 2048
    times = np.arange(count)
    noise = []
    for record in range(256):
        values = 0.5 * np.sin(2 * np.pi * BENCH_TONE / RATE * times + record) + 0.002 * generator.standard_normal(count)
        noise.append(inband.band_spectrum(values, BENCH_TONE, RATE, CENTRE, BAND).sndr_db)
    assert inband.mean_sndr(noise) == pytest.approx(white_noise_sndr(0.5, 0.002), abs=0.3)


@pytest.mark.parametrize("guard", [3, 30])
def test_hann_sndr_reads_a_white_noise_level(guard):
    # 30 bins each side leave out 19% of the band, which reads 0.9 dB high without the scaling
    generator = np.random.default_rng(5)
    noise = []
    for record in range(8):
        values = long_sine(0.5, COHERENT, record) + 0.002 * generator.standard_normal(LONG)
        noise.append(inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND, guard=guard).sndr_db)
    assert inband.mean_sndr(noise) == pytest.approx(white_noise_sndr(0.5, 0.002), abs=0.3)


@pytest.mark.parametrize("count, guard", [(4096, 3), (LONG, 45)])
def test_hann_sndr_refuses_a_band_mostly_under_the_tone(count, guard):
    # 7 of 20.5 bins, and 91 of 327.7 bins, exceed a quarter of the band
    tone = CENTRE + 3 * RATE / count
    values = 0.5 * np.sin(2 * np.pi * tone / RATE * np.arange(count))
    with pytest.raises(MeasureError, match="quarter"):
        inband.hann_sndr(values, tone, RATE, CENTRE, BAND, guard=guard)


@pytest.mark.parametrize("side", [1, -1])
def test_hann_sndr_band_edge_bin_counts_its_share(side):
    # the band's edge cuts the bin 164 from the centre at 34%, of a band of 327.68 bins
    edge = CENTRE + side * 164 * RESOLUTION
    values = long_sine(0.5, COHERENT) + long_sine(0.005, edge, 0.4)
    counted = 1 / 6 + (BAND / 2 / RESOLUTION - 163.5) * 2 / 3
    found = inband.hann_sndr(values, COHERENT, RATE, CENTRE, BAND).sndr_db
    assert found == pytest.approx(40.0 - 10 * math.log10(counted) - LEFT_OUT_DB, abs=0.01)


def test_stored_bits_keep_their_tone_and_phase(tmp_path):
    bits = np.where(np.arange(300) % 3 == 0, 1, -1)
    path = tmp_path / "spectrum_bits.txt"
    inband.write_record(path, bits, 45, BENCH_TONE)
    assert np.array_equal(inband.read_record(path, 300, 45.0, BENCH_TONE), bits)


@pytest.mark.parametrize("count, phase, tone", [(301, 45, BENCH_TONE), (300, 90, BENCH_TONE),
                                                (300, 45, BENCH_TONE + 1e3)])
def test_stored_bits_of_another_run_are_refused(tmp_path, count, phase, tone):
    path = tmp_path / "spectrum_bits.txt"
    inband.write_record(path, np.ones(300), 45, BENCH_TONE)
    with pytest.raises(MeasureError):
        inband.read_record(path, count, phase, tone)


@pytest.mark.parametrize("text", [None, "1\n-1\n1\n", "# phase_deg = 0.0\n# tone_hz = 50146484.375\n1\n0\n1\n",
                                  "# phase_deg = 0.0\n# tone_hz = 50146484.375\n1\nx\n1\n"])
def test_damaged_stored_bits_are_refused(tmp_path, text):
    path = tmp_path / "spectrum_bits.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        inband.read_record(path, 3, 0.0, BENCH_TONE)


def spectrum_log(phase, sndr, model_sndr, ideal_sndr):
    return (f"code = 89\nphase_deg = {phase}\nrecord_cycles = 2048\nsndr_db = {sndr}\n"
            f"model_sndr_db = {model_sndr}\nideal_sndr_db = {ideal_sndr}\nmodel_difference_db = 1.00\n")


def spectrum_folder(root, runs):
    """A signoff output folder with one spectrum bench a phase, its log at each corner."""
    for index, (phase, corners) in enumerate(runs):
        for corner, figures in corners.items():
            folder = root / "spec" / f"spectrum_{index}" / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(spectrum_log(phase, *figures))
    return root


def test_summary_averages_noise_power(tmp_path):
    # 40 and 50 dB average to -10 log10((1e-4 + 1e-5) / 2) = 42.60 dB
    folder = spectrum_folder(tmp_path, [
        (90, {"tt": (50.0, 52.0, 55.0), "ff_hot": (44.0, 46.0, 50.0)}),
        (0, {"tt": (40.0, 42.0, 55.0), "ff_hot": (44.0, 47.0, 50.0)}),
    ])
    table = inband.summary(folder, ["tt", "ff_hot"])
    assert list(table) == ["tt", "ff_hot"]
    assert [row["phase_deg"] for row in table["tt"]] == [0, 90]
    lines = inband.summary_lines(table)
    assert "| tt | 0 | 40.00 | 42.00 | 55.00 | 2.00 |" in lines
    assert "| tt | mean of 2 | 42.60 | 44.60 | 55.00 | 2.00 |" in lines
    assert "| ff_hot | mean of 2 | 44.00 | 46.47 | 50.00 | 2.47 |" in lines


def test_summary_reads_a_log_of_the_bench():
    # the records path at tt and 45 degrees, with bits from the model with ideal blocks in place of
    # the transistors' bits
    folder = CASES / "spectrum"
    table = inband.summary(folder)
    assert list(table) == ["tt"]
    row, = table["tt"]
    assert row == {"phase_deg": 45, "sndr_db": 55.04, "model_sndr_db": 56.16, "ideal_sndr_db": 55.45,
                   "bench": "spectrum_1"}
    bits = inband.read_record(folder / "spec" / "spectrum_1" / "tt" / "spectrum_bits.txt", 2048, 45, BENCH_TONE)
    assert inband.band_spectrum(bits, BENCH_TONE, RATE, CENTRE, BAND).sndr_db == pytest.approx(55.04, abs=0.005)


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice", "same phase", "no figure"])
def test_summary_refuses_a_damaged_run(tmp_path, damage):
    folder = spectrum_folder(tmp_path, [(0, {"tt": (40.0, 42.0, 55.0)}), (45, {"tt": (41.0, 42.0, 55.0)})])
    log = folder / "spec" / "spectrum_1" / "tt" / "command.log"
    if damage == "missing":
        log.unlink()
    elif damage == "garbled":
        log.write_text(log.read_text().replace("sndr_db = 41.0", "sndr_db = nan"))
    elif damage == "twice":
        log.write_text(log.read_text() + "ideal_sndr_db = 55.0\n")
    elif damage == "same phase":
        log.write_text(log.read_text().replace("phase_deg = 45", "phase_deg = 0"))
    else:
        log.write_text("error: ngspice failed\n")
    with pytest.raises(MeasureError):
        inband.summary(folder)
    assert inband.main(["summary", str(folder)]) == 1


def test_summary_needs_the_corner_asked_for(tmp_path):
    folder = spectrum_folder(tmp_path, [(0, {"tt": (40.0, 42.0, 55.0)})])
    with pytest.raises(MeasureError, match="ss_cold"):
        inband.summary(folder, ["tt", "ss_cold"])
    with pytest.raises(MeasureError):
        inband.summary(tmp_path / "nothing")


def test_summary_prints_its_table(tmp_path, capsys):
    folder = spectrum_folder(tmp_path, [(0, {"tt": (40.0, 42.0, 55.0)}), (45, {"tt": (50.0, 52.0, 55.0)})])
    assert inband.main(["summary", str(folder), "--corners", "tt"]) == 0
    assert "| tt | mean of 2 | 42.60 | 44.60 | 55.00 | 2.00 |" in capsys.readouterr().out
