import hashlib
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ridbp import coeffs, datasheet, inband
from ridbp.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture(scope="module")
def config():
    return datasheet.load_config(ROOT / "signoff" / "ridbp.toml")


def cells(lines, label, limit=None):
    found = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    found = [row for row in found if row[0] == label and limit in (None, row[1])]
    assert len(found) == 1, label
    return found[0]


def test_known_row_gives_its_cell(config):
    lines = datasheet.results_table(config, datasheet.read_values(CASES / "values.csv", config))
    assert lines[0] == "| row | limit | tt | ss_cold | ff_hot | unit | source |"
    assert cells(lines, "notch offset from fs/4") == [
        "notch offset from fs/4", "-0.5 to 0.5", "-0.064", "-0.137", "-0.031", "%", "extracted resonator"]
    assert cells(lines, "gm_in IM3 at 100 mV peak differential per tone", "-45 at most")[2:6] == ["-73.6, -73.2", "not measured", "not measured", "dBc"]


def test_missed_values_say_so(config):
    lines = datasheet.results_table(config, datasheet.read_values(CASES / "values.csv", config))
    row = cells(lines, "gm_res compression at 200 mV peak differential")
    assert row[1:5] == ["0.5 at most (project's own)", "0.745, missed", "0.086", "0.807, missed"]
    assert cells(lines, "model against transistors, in-band tone amplitude")[2:5] == ["not measured"] * 3


def test_samples_and_statistics(config):
    lines = datasheet.results_table(config, datasheet.read_values(CASES / "values.csv", config))
    assert cells(lines, "ring decay with zero input, mismatch samples")[2:4] == ["17.58 to 69.57 (3 samples)", ""]
    assert cells(lines, "comparator offset sigma, untrimmed")[2] == "2.45 (sigma of 30 samples)"


def test_source_of_each_row(config):
    values = datasheet.read_values(CASES / "values.csv", config)
    lines = datasheet.results_table(config, values)
    assert cells(lines, "SNDR in the 1 MHz band at -6 dBFS, worst of five tones", "46 at least")[-1] == "model"
    assert cells(lines, "gm_in IM3 at 100 mV peak differential per tone", "-45 at most")[-1] == "schematic"
    assert datasheet.source(config, config.rows["agreement"]) == "model against extracted resonator"

    resonator = datasheet.load_config(ROOT / "signoff" / "resonator.toml")
    lines = datasheet.results_table(resonator, datasheet.read_values(CASES / "resonator_values.csv", resonator))
    assert cells(lines, "ring decay with zero input")[2:] == ["37.1", "48.41", "36.9", "dB", "extracted resonator"]


def test_missing_values_file_fails(config, tmp_path):
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.read_values(tmp_path / "values.csv", config)


@pytest.mark.parametrize("name, words", [
    ("garbled_value.csv", "line 3: '-0.1x37' is not a number"),
    ("short_line.csv", "line 3: 4 fields"),
    ("unknown_corner.csv", "line 3: row notch at an unknown corner 'ss_hot'"),
    ("wrong_unit.csv", "line 3: row notch in 'mV'"),
])
def test_garbled_values_fail(config, name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_values(CASES / name, config)


def test_garbled_parameters_fail():
    with pytest.raises(DatasheetError, match="garbled_parameters.txt"):
        datasheet.read_parameters(CASES / "garbled_parameters.txt")


@pytest.fixture(scope="module")
def spectrum_config():
    return datasheet.load_config(ROOT / "sweeps" / "spectrum.toml")


# Four phases at tt and ff_hot, laid out as make spectrum leaves them. The bits are the ideal loop's
# at each phase, 1 dB weaker at ff_hot, in place of the transistors' bits, and the figures are set
# by hand.
SPECTRUM = CASES / "spectrum"
EXTRACTED = "extracted resonator with the other blocks as schematics"


def test_long_records_give_each_phase_and_the_mean(spectrum_config):
    # 40, 50, 40 and 50 dB average their noise powers to 42.60 dB, where the mean of the decibels
    # gives 45 and that of the amplitudes 43.6
    records = datasheet.long_records(SPECTRUM, spectrum_config)
    assert list(records.table) == ["tt", "ff_hot"]
    lines = datasheet.curves_section("abc1234", records, "schematic")
    assert "| tt | 0 | 40.00 | 44.00 | 53.00 | 4.00 |" in lines
    assert "| tt | 45 | 50.00 | 46.00 | 55.00 | -4.00 |" in lines
    assert "| tt | mean of 4 | 42.60 | 44.89 | 53.89 | 2.29 |" in lines
    assert "| ff_hot | mean of 4 | 46.89 | 45.00 | 52.00 | -1.89 |" in lines
    text = "\n".join(lines)
    assert "reads +2.29 dB at tt, -1.89 dB at ff_hot against the transistors" in text
    assert "below the specification's 46 dB at tt, where" in text


def test_long_records_name_their_benches(spectrum_config):
    records = datasheet.long_records(SPECTRUM, spectrum_config)
    assert records.benches == f"spectrum_0, spectrum_1, spectrum_2 and spectrum_3 ({EXTRACTED})"
    text = "\n".join(datasheet.curves_section("abc1234", records, "schematic"))
    assert f"from the benches {records.benches}, one an input phase, each of 2048 bits" in text


def test_spectrum_curve_takes_tt_at_phase_zero(spectrum_config, tmp_path):
    records = datasheet.long_records(SPECTRUM, spectrum_config)
    run = datasheet.curve_run(records)
    assert (run.bench, run.corner, run.phase) == ("spectrum_0", "tt", 0)
    stored = inband.read_record(SPECTRUM / "spec" / "spectrum_0" / "tt" / "spectrum_bits.txt", 2048, 0,
                                datasheet.SPECTRUM_TONE)
    assert np.array_equal(run.bits, stored)
    text = "\n".join(datasheet.curves_section("abc1234", records, "schematic"))
    assert f"over it (spectrum_0 at an input phase of 0 degrees, 2048 bits, {EXTRACTED})" in text
    assert "shorter record's tone reads 15 dB low" in text

    datasheet.spectrum_curve(tmp_path / "spectrum.png", np.tile([1.0, 1.0, -1.0, -1.0], 1024), run)
    assert (tmp_path / "spectrum.png").stat().st_size > 0


def test_phase_not_bench_chooses_the_curve(spectrum_config, tmp_path):
    folder = shutil.copytree(SPECTRUM, tmp_path / "spectrum")
    spec = folder / "spec"
    (spec / "spectrum_0").rename(spec / "spectrum_moved")
    (spec / "spectrum_2").rename(spec / "spectrum_0")
    (spec / "spectrum_moved").rename(spec / "spectrum_2")
    run = datasheet.curve_run(datasheet.long_records(folder, spectrum_config))
    assert (run.bench, run.corner, run.phase) == ("spectrum_2", "tt", 0)


def test_no_run_at_phase_zero_draws_no_transistors(spectrum_config, tmp_path):
    folder = shutil.copytree(SPECTRUM, tmp_path / "spectrum")
    shutil.rmtree(folder / "spec" / "spectrum_0")
    records = datasheet.long_records(folder, spectrum_config)
    assert datasheet.curve_run(records) is None
    assert [row["phase_deg"] for row in records.table["tt"]] == [45, 90, 135]
    lines = datasheet.curves_section("abc1234", records, "schematic")
    assert "hold no run at tt with an input phase of 0 degrees, so no transistor spectrum is drawn" in lines[4]
    assert "| tt | mean of 3 | 43.98 | 45.23 | 54.23 | 1.25 |" in lines


def test_absent_long_records_are_stated(spectrum_config, tmp_path):
    assert datasheet.long_records(tmp_path / "spectrum", spectrum_config) is None
    lines = datasheet.curves_section("abc1234", None, "schematic")
    assert "No long record of `make spectrum` was present" in lines[4]
    assert not any(line.startswith("| corner |") for line in lines)


def damage_records(folder, damage):
    spec = folder / "spec"
    bits = spec / "spectrum_1" / "tt" / "spectrum_bits.txt"
    log = spec / "spectrum_3" / "ff_hot" / "command.log"
    if damage == "bits missing":
        bits.unlink()
    elif damage == "bit garbled":
        bits.write_text(bits.read_text().replace("\n-1\n", "\n0\n", 1))
    elif damage == "bits of another phase":
        bits.write_text(bits.read_text().replace("# phase_deg = 45.0", "# phase_deg = 0.0"))
    elif damage == "bits cut short":
        bits.write_text(bits.read_text().rsplit("\n", 2)[0] + "\n")
    elif damage == "log missing":
        log.unlink()
    elif damage == "log without figures":
        shutil.copy(CASES / "no_sndr.log", log)
    elif damage == "record length garbled":
        log.write_text(log.read_text().replace("record_cycles = 2048", "record_cycles = 2048.5"))
    elif damage == "corner missing in one bench":
        shutil.rmtree(log.parent)
    elif damage == "former layout":
        for bench in spec.iterdir():
            shutil.rmtree(bench)
        shutil.copytree(SPECTRUM / "spec" / "spectrum_0", spec / "spectrum")
    elif damage == "unknown corner":
        for bench in spec.iterdir():
            shutil.copytree(bench / "tt", bench / "ss_hot")
    else:
        (spec / "spectrum_3").rename(spec / "spectrum_9")


@pytest.mark.parametrize("damage, words", [
    ("bits missing", "no record at .*spectrum_1/tt"),
    ("bit garbled", "holds no 2048 bits of \\+1 and -1"),
    ("bits of another phase", "record at phase_deg = 0, not 45"),
    ("bits cut short", "holds no 2048 bits"),
    ("log missing", "no log at .*spectrum_3/ff_hot"),
    ("log without figures", "prints phase_deg 0 times"),
    ("record length garbled", "record_cycles = 2048.5"),
    ("corner missing in one bench", "no log at .*spectrum_3/ff_hot"),
    ("former layout", "no runs of the spectrum benches"),
    ("unknown corner", "unknown corners ss_hot"),
    ("bench unknown to the configuration", "no bench spectrum_9"),
])
def test_damaged_long_records_fail(spectrum_config, tmp_path, damage, words):
    folder = shutil.copytree(SPECTRUM, tmp_path / "spectrum")
    damage_records(folder, damage)
    with pytest.raises(DatasheetError, match=words):
        datasheet.long_records(folder, spectrum_config)


def test_density_reads_a_coherent_tone_at_its_level():
    count = 4096
    tone = 0.5 * np.sin(2 * np.pi * 1001 / count * np.arange(count))
    frequencies, level = datasheet.density_dbfs(tone, 1.5 * coeffs.FS / count)
    peak = int(np.argmax(level))
    assert frequencies[peak] == pytest.approx(1001 * coeffs.FS / count)
    assert level[peak] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_noise_transfer_at_the_design_delay_is_the_prototype():
    frequencies = np.array([1e6, coeffs.FS / 8, 3 * coeffs.FS / 8])
    noise, _ = datasheet.transfer_curves(frequencies)
    prototype = 20 * np.log10(np.abs(1 + np.exp(-4j * np.pi * frequencies / coeffs.FS)))
    assert noise[datasheet.DELAY] == pytest.approx(prototype, abs=1e-6)
    assert not noise[0.70] == pytest.approx(prototype, abs=0.1)


def test_inputs_of_a_run_are_compared_with_the_tree():
    digest = hashlib.sha256((ROOT / "signoff" / "ridbp.toml").read_bytes()).hexdigest()
    report = {"inputs": {"signoff/ridbp.toml": digest, "signoff/resonator.toml": "0" * 64}}
    assert datasheet.changed_inputs(report) == (report["inputs"], ["signoff/resonator.toml"])
    assert datasheet.inputs_sentence(report).startswith("1 of the 2 input files")
    assert "not compared" in datasheet.inputs_sentence({})
