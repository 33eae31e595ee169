import pytest

from lethe import extraction

NETLIST = """* cell, extracted by Magic
.subckt cell a b c vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.7 ps=7 w=2 l=0.15
X2 a g c vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 a c sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X5 a c sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X6 c a sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X7 vss c vss sky130_fd_pr__res_high_po_0p35 l=13
Cw0 a b 1.5e-16
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_their_junctions_averaged():
    merged = devices(extraction.merge(NETLIST))
    # X1 has drain and source the other way round: its ad/pd count as as/ps of X0's orientation
    assert merged["X0"] == ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.4 ps=4 w=2 l=0.15 m=2")
    assert "X1" not in merged


def test_unequal_junctions_average_in_both_orders():
    first = "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.6 ps=6 w=2 l=0.15"
    second = "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=1.0 ps=10 w=2 l=0.15"
    for lines in ((first, second), (second, first)):
        merged = extraction.merge("\n".join(lines))
        assert "ad=0.3 pd=3 as=0.8 ps=8 w=2 l=0.15 m=2" in merged


def test_devices_that_differ_stay_apart():
    merged = devices(extraction.merge(NETLIST))
    # another source net, another width, and a MIM with its plates the other way round
    assert merged["X2"].endswith("m=1")
    assert merged["X3"].endswith("w=1 l=0.15 m=1")
    assert merged["X4"] == "X4 a c sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5 m=2"
    assert merged["X6"] == "X6 c a sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5 m=1"


def test_other_lines_are_kept_as_written():
    merged = extraction.merge(NETLIST)
    assert "X7 vss c vss sky130_fd_pr__res_high_po_0p35 l=13" in merged
    assert "Cw0 a b 1.5e-16" in merged
    assert merged.splitlines()[1] == ".subckt cell a b c vss"
    assert merged.splitlines()[-1] == ".ends cell"


def test_continuation_lines_are_read():
    text = "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1\n+ as=0.3 ps=3 w=2 l=0.15\n"
    text += "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=2 l=0.15\n"
    assert "m=2" in extraction.merge(text)


@pytest.mark.parametrize("bad", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 w=2 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=x w=2 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=2 l=0.15 m=2",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=2 l",
    "X0 a sky130_fd_pr__nfet_01v8 w=2 l=0.15",
    "+ as=0.3",
])
def test_garbled_devices_fail(bad):
    with pytest.raises(ValueError):
        extraction.merge(bad + "\n")
