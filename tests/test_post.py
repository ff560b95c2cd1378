import pathlib

import numpy as np
import pytest

from ridbp import post

CASES = pathlib.Path(__file__).parent / "cases"


def test_im3_from_file(tmp_path, capsys):
    times = np.arange(4000) * 1e-9
    drive = 0.1 * np.sin(2 * np.pi * 49.5e6 * times) + 0.1 * np.sin(2 * np.pi * 50.5e6 * times)
    path = tmp_path / "im3.dat"
    np.savetxt(path, np.column_stack([times, drive - 0.4 * drive ** 3]))
    assert post.main(["im3", "--f1", "49.5e6", "--f2", "50.5e6", str(path)]) == 0
    figures = [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line]
    assert figures == pytest.approx([-50.46, -50.46], abs=0.3)


def test_isi_from_file(tmp_path, capsys):
    # a DAC whose every edge adds 1 fC on both outputs, as wrdata writes six vectors
    period, step = 5e-9, 20e-12
    bits = np.random.default_rng(2).choice([-1.0, 1.0], 200)
    times = np.arange(0, bits.size * period, step)
    level = bits[np.floor((times - 0.4e-9) / period).clip(0).astype(int)]
    clock = np.where((times % period) < period / 2, 1.8, 0.0)
    edges = np.zeros(times.size)
    for k in np.flatnonzero(np.diff(bits)) + 1:
        edges[(times >= k * period + 0.4e-9) & (times < k * period + 0.6e-9)] = 1e-15 / 0.2e-9
    columns = [1.8 * (level > 0), clock, 10e-6 * level + edges, -10e-6 * level, 8e-6 * level, -8e-6 * level]
    path = tmp_path / "dac_isi.dat"
    np.savetxt(path, np.column_stack([value for column in columns for value in (times, column)]))
    assert post.main(["isi", "--vdd", "1.8", "--start", "0", str(path)]) == 0
    figures = [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line]
    assert figures[0] == pytest.approx(-0.5 * 1e-15 / 2 / (10e-6 * period) * 100, abs=0.02)
    assert figures[1] == pytest.approx(10.0, rel=0.01)
    assert figures[2] == pytest.approx(0.0, abs=0.02)
    assert figures[3] == pytest.approx(8.0, rel=0.01)


@pytest.mark.parametrize("name", ["garbled_ratio.dat", "empty.dat", "missing.dat"])
def test_bad_isi_files_fail(name, capsys):
    assert post.main(["isi", "--vdd", "1.8", str(CASES / name)]) == 1
    assert "isi_pct" not in capsys.readouterr().out
