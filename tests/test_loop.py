import pytest

from lethe import blocks, loop
from lethe.spice import SimulationError

RAW = """Title: lethe closed loop at rest
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xpll.xvco.s0)\tvoltage
\t2\tv(m.xpll.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\ti(vsup)\tcurrent
Values:
 0\t1.800000000000000e+00
\t9.120000000000000e-01
\t2.000000000000000e-03
\t-1.500000000000000e-03

"""


def test_read_operating_point_keeps_voltages(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    state = blocks.read_operating_point(path)
    assert state == {"v(vdd)": 1.8, "v(xpll.xvco.s0)": 0.912,
                     "v(m.xpll.xm1.msky130_fd_pr__nfet_01v8#body)": 0.002}


@pytest.mark.parametrize("text", [RAW.replace("No. Variables: 4", "No. Variables: 5"),
                                  RAW.replace("9.120000000000000e-01", "nan?"),
                                  RAW.replace("Values:", "Value"), ""])
def test_read_operating_point_garbled(tmp_path, text):
    path = tmp_path / "state.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        blocks.read_operating_point(path)


def test_read_operating_point_missing(tmp_path):
    with pytest.raises(SimulationError):
        blocks.read_operating_point(tmp_path / "absent.raw")


def test_lock_state_pulls_one_ring_stage_low():
    state = {"v(vctrl)": 0.83, "v(xpll.xvco.s0)": 0.91, "v(xpll.xvco.s1)": 0.9,
             "v(m.xpll.xm1.msky130_fd_pr__nfet_01v8#body)": 0.002}
    text = " ".join(loop.lock_state(state))
    assert "v(xpll.xvco.s0)=0 " in text + " "
    assert "v(xpll.xvco.s1)=0.9" in text and "v(vctrl)=0.83" in text
    assert "#body" not in text


def test_start_clear_pulses_the_reference_only_when_the_down_flop_is_set():
    lines = loop.start_clear(1.71, "/run/loop_transistors.txt.start")
    assert lines[0] == "let q_dn_start = v(xpll.xpfd.q_dn)[length(time) - 1]"
    assert lines[1] == 'echo "$&q_dn_start" > /run/loop_transistors.txt.start'
    # the test sits at half the supply, and the pulse inside it is one reference edge, not a clock
    assert lines[2] == "if q_dn_start > 0.8550"
    assert "$&early 30p 30p 1.0000e-09 1 ]" in lines[4] and lines[4].strip().startswith("alter @vref_src[pulse]")
    assert lines[-1] == "end"
