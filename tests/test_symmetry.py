import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import symmetry  # noqa: E402

CASE = ROOT / "tests" / "cases" / "symmetry.spice"


def run(tmp_path, capsys, text):
    path = tmp_path / "resonator.spice"
    path.write_text(text)
    code = symmetry.main([str(path)])
    out, err = capsys.readouterr()
    rows = {}
    for line in out.splitlines()[1:]:
        fields = line.split()
        rows[fields[0]] = fields[1:]
    return code, rows, err


def test_known_answer(tmp_path, capsys):
    code, rows, _ = run(tmp_path, capsys, CASE.read_text())
    assert code == 0
    assert rows["v1p/v1n"][:3] == ["142.40", "142.90", "-0.50"]
    assert rows["v1p/v1n"][3:] == ["xgf_dn/xgf_dp", "-0.50"]
    assert rows["v2p/v2n"][:3] == ["152.20", "151.70", "+0.50"]
    assert rows["v2p/v2n"][3] == "xqenh_qa/xqenh_qb"
    assert rows["xbank1_d7p/xbank1_d7n"][:3] == ["128.25", "128.00", "+0.25"]
    assert rows["xbank2_d0p/xbank2_d0n"][:3] == ["1.00", "1.00", "+0.00"]
    assert len(rows) == 18


def test_worst_neighbour_in_either_order(tmp_path, capsys):
    lines = CASE.read_text().splitlines()
    reordered = [line for line in lines if not line.startswith("C10 ")]
    reordered.insert(reordered.index(".ends"), "C10 v2p xqenh_qa 0.7f")
    code, rows, _ = run(tmp_path, capsys, "\n".join(reordered) + "\n")
    assert code == 0
    assert rows["v2p/v2n"][3:] == ["xqenh_qa/xqenh_qb", "+0.40"]


def test_factor_of_two_fails(tmp_path, capsys):
    text = CASE.read_text().replace("C4 vdd v1n 10f", "C4 vdd v1n 20f")
    code, rows, err = run(tmp_path, capsys, text)
    assert code == 1
    assert rows["v1p/v1n"][2:] == ["-10.50", "vdd", "-10.00"]
    assert "v1p/v1n" in err and "v2p/v2n" not in err


def test_swapped_sides_flip_the_sign(tmp_path, capsys):
    text = CASE.read_text().replace("v1p", "v1x").replace("v1n", "v1p").replace("v1x", "v1n")
    code, rows, _ = run(tmp_path, capsys, text)
    assert code == 0
    assert rows["v1p/v1n"][:3] == ["142.90", "142.40", "+0.50"]
    assert rows["v1p/v1n"][3:] == ["xgf_dp/xgf_dn", "+0.50"]


def test_bank_half_difference_fails(tmp_path, capsys):
    text = CASE.read_text().replace("xbank2_d5n vss 32f", "xbank2_d5n vss 16f")
    code, rows, err = run(tmp_path, capsys, text)
    assert code == 1
    assert rows["xbank2_d5p/xbank2_d5n"][2] == "+16.00"
    assert "xbank2_d5p/xbank2_d5n" in err


def test_missing_net_fails(tmp_path, capsys):
    text = "\n".join(line for line in CASE.read_text().splitlines() if "xbank2_d3n" not in line)
    code, _, err = run(tmp_path, capsys, text)
    assert code == 2
    assert "xbank2_d3n" in err


@pytest.mark.parametrize("line", ["C99 v1p vss", "C99 v1p vss 3x", "C99 v1p vss f5"])
def test_garbled_line_fails(tmp_path, capsys, line):
    code, _, err = run(tmp_path, capsys, CASE.read_text() + line + "\n")
    assert code == 2
    assert "C99" in err


def test_missing_file_fails(tmp_path, capsys):
    assert symmetry.main([str(tmp_path / "none.spice")]) == 2
