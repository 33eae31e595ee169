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
