import re

import numpy as np
import pytest

from lethe import logic


@pytest.fixture(scope="module")
def built():
    return logic.build()


@pytest.fixture(scope="module")
def rtl_bench(built, tmp_path_factory):
    return logic.compile_testbench(tmp_path_factory.mktemp("rtl"))


@pytest.fixture(scope="module")
def gate_bench(built, tmp_path_factory):
    return logic.compile_testbench(tmp_path_factory.mktemp("gate"), gate_level=True)


def test_build(built):
    for name in ("lethe_ctrl_cosim.vvp", "lethe_ctrl_gate_cosim.vvp", "lethe_ctrl.synth.v"):
        assert (built / name).stat().st_size > 0
    assert "module lethe_ctrl(" in (built / "lethe_ctrl.synth.v").read_text()
    assert 2700 < logic.cell_count() < 3300


@pytest.mark.parametrize("case, n", [
    ("reset", None),
    ("n_range", None),
    ("decode", None),
    ("lock_exact", 20),
    ("lock_exact", 10),
    ("lock_minus1", 20),
    ("lock_plus1", 10),
    ("lock_plus1", 20),
    ("lock_plus2", 20),
    ("lock_plus2", 13),
    ("lol", 20),
    ("slow_locked", 10),
    ("slow_locked", 13),
    ("slow_locked", 20),
    ("slow_acquire", 10),
    ("slow_acquire", 20),
    ("fast_locked", 20),
    ("fast_acquire", 15),
    ("window_limits", 10),
    ("window_limits", 20),
    ("window_count", 13),
    ("window_count", 20),
    ("cold_start", 20),
    ("cold_start", 16),
    ("cold_start", 15),
    ("cold_start", 10),
    ("low_gain", 20),
    ("low_gain", 10),
])
def test_rtl(rtl_bench, case, n):
    passed, output = logic.run_testbench(rtl_bench, case, n)
    assert passed, output


@pytest.mark.parametrize("case, n", [
    ("reset", None),
    ("n_range", None),
    ("lock_exact", None),
    ("lock_plus1", 10),
    ("lock_plus2", None),
    ("lol", None),
    ("slow_locked", 10),
    ("slow_acquire", 10),
    ("fast_acquire", 20),
    ("cold_start", 20),
    ("cold_start", 15),
    ("low_gain", 20),
])
def test_gate_level(gate_bench, case, n):
    passed, output = logic.run_testbench(gate_bench, case, n)
    assert passed, output


def test_power(gate_bench, tmp_path):
    idle_vcd = tmp_path / "reset.vcd"
    locked_vcd = tmp_path / "locked.vcd"
    assert logic.run_testbench(gate_bench, "reset", vcd_path=idle_vcd)[0]
    assert logic.run_testbench(gate_bench, "lock_exact", vcd_path=locked_vcd)[0]

    idle_mw, idle_share = logic.logic_power(idle_vcd, tmp_path)
    locked_mw, locked_share = logic.logic_power(locked_vcd, tmp_path)
    assert idle_share == locked_share == 1.0
    # the logic's line of the power budget, and a floor that catches a lost factor of a thousand
    assert 0.05 < idle_mw < locked_mw < 1.0


def test_power_refuses_bad_activity(built, rtl_bench, tmp_path):
    with pytest.raises(logic.LogicError):
        logic.logic_power_mw(tmp_path / "missing.vcd", tmp_path)

    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("$scope module lethe_ctrl_tb $end\n$var wire 1 ! ref_clk\n")
    with pytest.raises(logic.LogicError):
        logic.logic_power_mw(garbled, tmp_path)

    # an rtl dump names only ports and registers, far short of the netlist's pins
    rtl_vcd = tmp_path / "rtl.vcd"
    assert logic.run_testbench(rtl_bench, "lock_exact", vcd_path=rtl_vcd)[0]
    with pytest.raises(logic.LogicError):
        logic.logic_power_mw(rtl_vcd, tmp_path)


# calibration constants

def test_bandwidth_of_a_known_loop():
    # a zero far below the crossover leaves a first-order loop with its -3 dB point at K tz / 2 pi
    filt = (1e6, 1e-9, 1e-18)
    gain = 2 * np.pi * 1e6 / 1e-3
    assert logic.closed_loop_bandwidth(gain, filt) == pytest.approx(1e6, rel=2e-3)
    assert logic.closed_loop_bandwidth(4 * gain, filt) == pytest.approx(4e6, rel=2e-3)


def test_double_integral_of_the_step_response():
    # the residual of any type-II loop integrates to -fref / K, in cycles -fref^2 / K
    gain = logic.gain_for_bandwidth()
    assert logic.closed_loop_bandwidth(gain) == pytest.approx(2.5e6, rel=1e-3)
    residual = logic.step_response(gain)
    assert residual.sum() == pytest.approx(-logic.F_REF ** 2 / gain, rel=5e-3)
    assert residual.min() < -2 and abs(residual[-32:]).max() < 1e-3


def test_moments_of_a_known_residual():
    residual = np.zeros(256)
    residual[:10] = -3.0
    residual[10:20] = -1.0
    d, tz = logic.moments(residual + 0.75)
    assert d == pytest.approx(-40.0)
    assert tz == pytest.approx((3 * 55 + (210 - 55)) / 40)
    # a later response has the larger tz, whichever is given first
    later = np.roll(residual, 5)
    assert logic.moments(later)[1] > logic.moments(residual)[1]
    assert logic.moments(later)[0] == pytest.approx(d)


def test_moments_refuse_a_short_window():
    with pytest.raises(logic.LogicError):
        logic.moments(np.zeros(255))


def test_targets():
    d_target, tz_target = logic.targets()
    assert d_target == pytest.approx(-81.84, abs=0.01)
    assert tz_target == pytest.approx(14.358, abs=0.002)


def rtl_table(name):
    text = (logic.ROOT / "rtl" / "lethe_ctrl.sv").read_text()
    body = re.search(r"function automatic logic \[\d+:0\] %s\(.*?endfunction" % name, text, re.S)
    assert body, name
    return [int(value) for value in re.findall(r"%s = \d+'d(\d+);" % name, body.group(0))]


def test_rtl_tables_match_their_generator():
    table, slope = logic.gain_table()
    assert rtl_table("gain_table") == table
    assert rtl_table("gain_slope") == slope
    assert rtl_table("scale_table") == logic.scale_table()
    assert table[0] == round(4096 * (logic.targets()[1] / 7) ** 0.9)


def test_rtl_limits_of_d():
    text = (logic.ROOT / "rtl" / "lethe_ctrl.sv").read_text()
    limits = dict((name, int(value)) for name, value in re.findall(r"localparam int (D_\w+)\s*=\s*(\d+);", text))
    d_sixths = -6 * logic.targets()[0]
    assert limits["D_LOWEST"] == int(np.ceil(d_sixths / 4))
    assert limits["D_HIGHEST"] == int(np.floor(4 * d_sixths))


def test_calibration_of_the_linear_loop():
    # from the target neither pass moves, and from half the gain the second pass recovers
    assert logic.calibrated_bandwidth(1.0) == [pytest.approx(2.5e6, rel=2e-3)] * 2
    low = logic.calibrated_bandwidth(0.5)
    assert len(low) == 2
    assert low[0] < 0.9 * 2.5e6 and low[1] == pytest.approx(2.5e6, rel=0.02)
    assert logic.calibrated_bandwidth(2.0, passes=1)[0] == pytest.approx(2.5e6, rel=0.1)
