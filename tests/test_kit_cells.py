import pathlib
import re

import pytest

from ridbp import kit_cells
from ridbp.kit_cells import KitCellError

LIBRARY = pathlib.Path(__file__).parent / "cases" / "kit_cells.spice"


def junctions(text):
    """ad, as, pd and ps of each transistor line, by device name."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            values = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", line))
            found[line.split()[0]] = tuple(float(values[key]) for key in ("ad", "as", "pd", "ps"))
    return found


def test_known_areas():
    text = kit_cells.convert(LIBRARY.read_text(), "cell_nand")
    assert junctions(text) == {
        "X0": pytest.approx((0.29, 0.29, 2.58, 2.58)),
        "X1": pytest.approx((0.1218, 0.1218, 1.42, 1.42)),
        "X2": pytest.approx((0.1218, 0.1218, 1.42, 1.42)),
        "X3": pytest.approx((0.29, 0.29, 2.58, 2.58)),
    }


def test_only_the_named_cell_with_its_ports():
    lines = kit_cells.convert(LIBRARY.read_text(), "cell_nand").splitlines()
    assert lines[1] == ".subckt cell_nand A B VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends"
    assert [line.split()[:6] for line in lines if line.startswith("X")][1] == [
        "X1", "Y", "A", "a_1#", "VNB", "sky130_fd_pr__nfet_01v8"]
    assert not any("cell_inv" in line for line in lines)


def test_continued_line_and_plain_numbers():
    text = kit_cells.convert(LIBRARY.read_text(), "cell_inv")
    assert junctions(text) == {
        "X0": pytest.approx((0.725, 0.725, 5.58, 5.58)),
        "X1": pytest.approx((0.1885, 0.1885, 1.88, 1.88)),
    }
    assert "* one transistor each way" in text


def test_numbers_with_scale_factors():
    assert kit_cells.number("420000u") == pytest.approx(0.42)
    assert kit_cells.number("1e+06u") == pytest.approx(1.0)
    assert kit_cells.number("2meg") == pytest.approx(2e6)
    assert kit_cells.number("0.5") == 0.5


@pytest.mark.parametrize("text", ["", "abc", "1.5x", "u"])
def test_garbled_number_fails(text):
    with pytest.raises(KitCellError):
        kit_cells.number(text)


@pytest.mark.parametrize(
    "line",
    [
        "X1 Y A a_1# sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        "X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000 u l=150000u",
        "X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=42O000u l=150000u",
        "X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 l=150000u",
        "X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=0 l=150000u",
        "X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1",
        "X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u w=420000u l=150000u",
        "R1 Y A 1k",
    ],
    ids=["missing_node", "split_width", "letter_in_width", "no_width", "zero_width", "areas_given",
         "width_twice", "resistor"],
)
def test_garbled_device_line_fails(line):
    text = LIBRARY.read_text().replace(
        "X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u", line)
    assert line in text
    with pytest.raises(KitCellError):
        kit_cells.convert(text, "cell_nand")


def test_missing_cell_fails():
    with pytest.raises(KitCellError, match="0 subcircuits"):
        kit_cells.convert(LIBRARY.read_text(), "cell_nor")


def test_cell_without_end_fails():
    text = LIBRARY.read_text().replace(".ends\n\n", "\n", 1)
    with pytest.raises(KitCellError, match="no .ends"):
        kit_cells.convert(text, "cell_nand")


def test_command_writes_nothing_on_failure(tmp_path):
    output = tmp_path / "cell.spice"
    assert kit_cells.main([str(LIBRARY), "cell_nor", str(output)]) == 1
    assert not output.exists()
    assert kit_cells.main([str(tmp_path / "absent.spice"), "cell_nand", str(output)]) == 1
    assert not output.exists()
    assert kit_cells.main([str(LIBRARY), "cell_inv", str(output)]) == 0
    assert junctions(output.read_text())["X1"] == pytest.approx((0.1885, 0.1885, 1.88, 1.88))
