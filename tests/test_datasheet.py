import hashlib
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ridbp import coeffs, datasheet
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


def test_long_record_absent_or_without_figures(tmp_path):
    assert datasheet.long_records(tmp_path, ["tt"]) == {}
    assert "No long record" in "\n".join(datasheet.curves_section("abc1234", {}, "extracted resonator", "schematic"))

    folder = tmp_path / "spec" / "spectrum" / "tt"
    folder.mkdir(parents=True)
    np.savetxt(folder / "spectrum_bits.txt", np.tile([1, 1, -1, -1], 512), fmt="%d")
    shutil.copy(CASES / "no_sndr.log", folder / "command.log")
    with pytest.raises(DatasheetError, match="no sndr_db"):
        datasheet.long_records(tmp_path, ["tt"])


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
