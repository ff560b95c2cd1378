import pytest

from ridbp.netlist import NetlistError, merge_parallel, split_gate


def devices(text):
    return [line.split() for line in text.splitlines() if line.lower().startswith("x")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def test_fingers_merge_in_one_orientation():
    text = "\n".join([
        ".subckt pair a b vss",
        "X1 a b s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5",
        "X2 a b s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5",
        "X3 a b s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.5",
        "X4 s b a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=2 l=0.5",
        "X5 a b s vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=2 l=0.5",
        ".ends pair",
    ])
    merged, turned, end = devices(merge_parallel(text))
    sizes = parameters(merged)
    assert merged[:5] == ["X1", "a", "b", "s", "vss"]
    assert (sizes["w"], sizes["l"], sizes["m"], sizes["mult"]) == ("2", "0.5", "3", "3")
    assert (sizes["ad"], sizes["pd"], sizes["as"], sizes["ps"]) == ("1", "4", "3", "8")
    # a turned finger and one whose junctions differ, as at the end of a row, stay apart
    assert turned[0] == "X4" and "m" not in parameters(turned)
    assert end[0] == "X5" and "m" not in parameters(end)


def test_unlike_devices_stay_apart():
    text = "\n".join([
        ".subckt one a b vss",
        "X1 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        "X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
        "X3 a vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        ".ends one",
        ".subckt two a b vss",
        "X4 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        ".ends two",
    ])
    assert len(devices(merge_parallel(text))) == 4


def test_unit_capacitors_become_one_call():
    text = "\n".join([
        ".subckt bank top bottom",
        "X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.06 w=2.06",
        "X2 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.06 w=2.06",
        "X3 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.06 w=2.06 m=2",
        "X4 bottom top sky130_fd_pr__cap_mim_m3_1 l=2.06 w=2.06",
        ".ends bank",
    ])
    found = devices(merge_parallel(text))
    assert len(found) == 2
    assert parameters(found[0])["m"] == "4"
    assert parameters(found[0])["mult"] == "4"
    assert "m" not in parameters(found[1])


def test_multiplied_devices_are_kept():
    text = "\n".join([
        ".subckt cell a b vss",
        "X1 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5 m=2",
        "X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5 m=2",
        ".ends cell",
    ]) + "\n"
    assert merge_parallel(text) == text


def test_schematic_lines_are_kept():
    line = ("XM1 d g s b sky130_fd_pr__nfet_01v8 l=1 w=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' "
            "as='int((nf+2)/2) * W/nf * 0.29' m=1")
    text = ".subckt cell d g s b\n" + line + "\n" + line.replace("XM1", "XM2") + "\n.ends cell\n"
    assert merge_parallel(text) == text


@pytest.mark.parametrize("line", [
    "X1 a b w=1 c sky130_fd_pr__nfet_01v8 l=1",
    "X1 a b c sky130_fd_pr__nfet_01v8 w=1 l=1",
])
def test_garbled_lines_fail(line):
    with pytest.raises(NetlistError):
        merge_parallel(".subckt cell a b c\n" + line + "\n.ends cell\n")


def test_garbled_count_fails():
    text = "\n".join([
        ".subckt bank top bottom",
        "X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.06 w=2.06 m=two",
        "X2 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.06 w=2.06",
        ".ends bank",
    ])
    with pytest.raises(NetlistError):
        merge_parallel(text)


LINE = "\n".join([
    ".subckt core a b vdd",
    "X1 a vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "X2 vdd vpb b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "X3 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "X4 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "C1 vpb a 1e-15",
    ".ends core",
])


def test_split_moves_the_loads_and_keeps_the_diode():
    split = split_gate(LINE, "core", "vpb", "vpbload", "core_split")
    assert split.startswith(LINE + "\n")
    assert split[len(LINE) + 1:].splitlines() == [
        ".subckt core_split a b vdd vpb vpbload",
        "X1 a vpbload vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
        "X2 vdd vpbload b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
        "X3 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
        "X4 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
        "C1 vpb a 1e-15",
        ".ends core_split",
    ]


@pytest.mark.parametrize("cell, net, message", [
    ("core", "vpc", "no transistor"),
    ("other", "vpb", "0 subcircuits"),
    ("core", "a", "already a port"),
])
def test_split_without_the_line_fails(cell, net, message):
    with pytest.raises(NetlistError, match=message):
        split_gate(LINE, cell, net, "vpbload", "core_split")


def test_split_of_a_diode_alone_fails():
    diode = ".subckt core a vdd\nX3 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n.ends core"
    with pytest.raises(NetlistError, match="no transistor"):
        split_gate(diode, "core", "vpb", "vpbload", "core_split")


def test_split_refuses_a_taken_name():
    with pytest.raises(NetlistError, match="already a net"):
        split_gate(LINE, "core", "vpb", "a", "core_split")
