import math
import pathlib

import numpy as np
import pytest

from ridbp import post

CASES = pathlib.Path(__file__).parent / "cases"


def test_margin_from_file(tmp_path, capsys):
    frequencies = np.logspace(1, 10, 3601)
    s = 2j * np.pi * frequencies
    ratio = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e7 / math.sqrt(2))))
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack([frequencies, ratio.real, ratio.imag]))
    assert post.main(["pm", str(path), str(path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("pm_deg = 4") and lines[1].startswith("pm_deg = 4")


def test_im3_from_file(tmp_path, capsys):
    times = np.arange(4000) * 1e-9
    drive = 0.1 * np.sin(2 * np.pi * 49.5e6 * times) + 0.1 * np.sin(2 * np.pi * 50.5e6 * times)
    path = tmp_path / "im3.dat"
    np.savetxt(path, np.column_stack([times, drive - 0.4 * drive ** 3]))
    assert post.main(["im3", "--f1", "49.5e6", "--f2", "50.5e6", str(path)]) == 0
    figures = [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line]
    assert figures == pytest.approx([-50.46, -50.46], abs=0.3)


@pytest.mark.parametrize("name", ["garbled_ratio.dat", "empty.dat", "missing.dat"])
def test_bad_files_fail(name, capsys):
    assert post.main(["pm", str(CASES / name)]) == 1
    assert "pm_deg" not in capsys.readouterr().out
