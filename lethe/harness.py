import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from lethe.model import Controls, Loop, ModelParameters

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD_NS = 20
# the logic's outputs settle within this time of the reference edge, when the sample is driven
SAMPLE_DELAY_NS = 1

# register map
CTRL, NDIV, BAND, CODE, STATUS, CAL_D_LOW, CAL_D_HIGH, CAL_TZ = range(8)
ENABLE, CAL_ENABLE, FORCE_BAND, FORCE_CODE, RELOCK, PRESET_HOLD = (1 << bit for bit in range(6))
PRESET_TIME = 6
LOCKED, LOL, CAL_DONE, CAL_FAIL, BAND_FAIL, N_ERROR = (1 << bit for bit in range(6))

OUTPUTS = ("en", "n", "band", "code", "range", "preset", "count_en", "count_rst", "dither")


class HarnessError(RuntimeError):
    pass


@dataclass
class Record:
    """One reference cycle: the logic's outputs at its edge and what the model did until the next."""
    index: int
    time: float
    controls: Controls
    word: int
    take: int
    vctrl: float
    frequency: float
    phase: float
    fb_edges: list
    count: float


def model_parameters():
    """The model's parameters from the file named by LETHE_MODEL, or the plan's loop."""
    path = os.environ.get("LETHE_MODEL")
    if not path:
        return ModelParameters.plan()
    return ModelParameters.from_dict(json.loads(Path(path).read_text()))


class Harness:
    """lethe_ctrl in the simulator, closed around the sampled loop model one reference cycle at a time.

    At every rising edge of ref_clk the logic's outputs are read and the model runs to the next
    edge with them. The capture's word and take of that cycle are driven SAMPLE_DELAY_NS after the
    edge, so the logic registers them at the next edge, and fb follows the model's feedback edges.
    """

    def __init__(self, dut, params=None, seed=1, start_volts=0.0, drive_fb=True):
        self.dut = dut
        self.params = params or model_parameters()
        self.seed = seed
        self.start_volts = start_volts
        self.drive_fb = drive_fb and hasattr(dut, "fb")
        self.width = len(dut.sample)
        self.has_en = hasattr(dut, "en")
        self.monitors = []
        self.records = []
        self.keep_records = False
        self.reference_offset = None
        self.index = 0
        self.last = None
        self.loop = None
        self._clock = None
        self._task = None
        self._new_loop()

    def _new_loop(self):
        now = self.index * REF_PERIOD_NS * 1e-9
        self.loop = Loop(self.params, v1=self.start_volts, v2=self.start_volts,
                         controls=Controls(en=0, count_en=0, count_rst=1, preset=1),
                         seed=self.seed, bias_ready=False, time=now)
        self.loop.origin = 0.0
        self.loop.ref_index = self.index

    # start and reset

    async def start(self):
        """Start ref_clk and the model, with the logic held in reset."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.sample.value = 0
        dut.take.value = 0
        if hasattr(dut, "fb"):
            dut.fb.value = 0
        self._clock = Clock(dut.ref_clk, REF_PERIOD_NS, unit="ns")
        self._clock.start(start_high=False)
        self._task = cocotb.start_soon(self._cycles())
        await RisingEdge(dut.ref_clk)

    async def reset(self, cycles=4):
        """Hold rst_n low for some cycles with the model restarted from its power-up state."""
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 0
        self._new_loop()
        for _ in range(cycles):
            await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1

    # register port

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        dut.wdata.value = value & 0xFF
        dut.we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        await FallingEdge(dut.ref_clk)
        value = dut.rdata.value
        if not value.is_resolvable:
            raise HarnessError(f"rdata of register {address} is {value}")
        return int(value)

    async def status(self):
        return await self.read(STATUS)

    # running

    async def run(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, condition, limit):
        """Run until condition(harness) holds after an edge; returns the cycles taken, or None at the limit."""
        for count in range(1, limit + 1):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if condition(self):
                return count
        return None

    def output(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise HarnessError(f"{name} is {value} at reference cycle {self.index}")
        return int(value)

    def controls(self):
        values = {name: self.output(name) for name in OUTPUTS if name != "en" or self.has_en}
        if not self.has_en:
            values["en"] = 1
        return Controls(**values)

    def modulate(self, offset):
        """Shift reference edge k by offset(k) seconds; None restores a clean reference."""
        self.reference_offset = offset

    # model readings

    def time(self):
        """Model time in seconds since the harness started."""
        return self.loop.t

    def frequency(self):
        """The oscillator's frequency now."""
        return self.loop.frequency()

    def cycle_frequency(self):
        """The oscillator's mean frequency over the last reference cycle."""
        return self.last.frequency if self.last else 0.0

    def phase_error(self):
        """fb - ref of the last feedback edge, in seconds."""
        if not self.loop.errors:
            raise HarnessError("no feedback edge yet")
        return self.loop.errors[-1][1]

    # one reference cycle

    async def _cycles(self):
        dut = self.dut
        mask = (1 << self.width) - 1
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            controls = self.controls()
            start_phase = self.loop.phase
            offset = self.reference_offset(self.index + 1) if self.reference_offset else 0.0
            cycle = self.loop.step(controls, offset)
            self.index += 1
            period = self.loop.t - cycle.ref
            record = Record(self.index, cycle.ref, controls, cycle.word, cycle.take, cycle.v2,
                            (self.loop.phase - start_phase) / period, start_phase, cycle.fb_edges, cycle.count)
            self.last = record
            if self.keep_records:
                self.records.append(record)
            for monitor in self.monitors:
                monitor(self, record)
            await Timer(SAMPLE_DELAY_NS, unit="ns")
            dut.sample.value = cycle.word & mask
            dut.take.value = cycle.take
            if self.drive_fb and cycle.fb_edges:
                cocotb.start_soon(self._feedback([edge - cycle.ref for edge in cycle.fb_edges]))

    async def _feedback(self, offsets):
        """fb high for half a reference period from each feedback edge, placed in this cycle."""
        elapsed = SAMPLE_DELAY_NS
        for offset in offsets:
            rise = max(round(offset * 1e12) / 1e3, elapsed + 0.001)
            await Timer(round((rise - elapsed) * 1e3), unit="ps")
            self.dut.fb.value = 1
            await Timer(REF_PERIOD_NS * 500, unit="ps")
            self.dut.fb.value = 0
            elapsed = rise + REF_PERIOD_NS / 2


# running cocotb cases in Icarus from a bench or a test

def build(workdir, sources=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = sources or [ROOT / "rtl/lethe_ctrl.sv"]
    runner.build(sources=[str(path) for path in sources], hdl_toplevel="lethe_ctrl",
                 build_dir=str(Path(workdir) / "sim_build"), build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=str(Path(workdir) / "build.log"))
    return runner


def run_cases(workdir, module, testcase=None, params=None, seed=1, sources=None, env=None):
    """Run the cocotb cases of module against the RTL; returns (tests, failed, results).

    results is the JSON object that the cases wrote to $LETHE_RESULTS, keyed by case.
    """
    from cocotb_tools.check_results import get_results

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner = build(workdir, sources)
    results_path = workdir / "results.json"
    results_path.unlink(missing_ok=True)
    extra = {"LETHE_RESULTS": str(results_path),
             "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    if params is not None:
        model_path = workdir / "model.json"
        model_path.write_text(json.dumps(params.to_dict(), indent=1))
        extra["LETHE_MODEL"] = str(model_path)
    extra.update(env or {})
    xml = workdir / "results.xml"
    # under pytest the runner stops at the first failed case, and the caller wants the count instead
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        # the runner's own case filter takes a name as a suffix, so calibrated_n20 would also run
        # uncalibrated_n20; an anchored filter takes exact names
        names = [testcase] if isinstance(testcase, str) else testcase
        test_filter = None if not names else r"\.(" + "|".join(re.escape(name) for name in names) + ")$"
        runner.test(hdl_toplevel="lethe_ctrl", test_module=module, test_filter=test_filter, seed=seed,
                    build_dir=str(workdir / "sim_build"), test_dir=str(workdir), extra_env=extra,
                    results_xml=str(xml), log_file=str(workdir / "sim.log"))
    except SystemExit as stop:
        raise HarnessError(f"the simulator stopped ({stop.code}), see {workdir / 'sim.log'}") from None
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    tests, failed = get_results(xml)
    results = json.loads(results_path.read_text()) if results_path.is_file() else {}
    return tests, failed, results


def save_result(case, values):
    """Add one case's figures to the results file of this run."""
    path = os.environ.get("LETHE_RESULTS")
    if not path:
        return
    path = Path(path)
    results = json.loads(path.read_text()) if path.is_file() else {}
    results[case] = values
    path.write_text(json.dumps(results, indent=1))


def main():
    """python3 -m lethe.harness MODULE [CASE ...]: run cocotb cases against the plan's loop."""
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m lethe.harness MODULE [CASE ...]")
    tests, failed, results = run_cases(ROOT / "build/harness", sys.argv[1], sys.argv[2:] or None)
    print(json.dumps(results, indent=1))
    print(f"{tests} cases, {failed} failed")
    return 1 if failed or not tests else 0


if __name__ == "__main__":
    sys.exit(main())
