import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
NETLIST = BUILD / "lethe_ctrl.synth.v"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TESTBENCH = ROOT / "tests" / "lethe_ctrl_tb.sv"
GATE_DELAY = "#0.1"


class LogicError(RuntimeError):
    pass


def run(command, cwd=ROOT, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError("%s failed (%d):\n%s%s" % (command[0], result.returncode, result.stdout, result.stderr))
    return result.stdout


def build():
    run(["make", "-C", str(ROOT), "rtl"])
    return BUILD


def cell_count(stat_path=BUILD / "lethe_ctrl.synth.stat.txt"):
    text = Path(stat_path).read_text()
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.MULTILINE)
    if not match:
        raise LogicError("no cell count in %s" % stat_path)
    return int(match.group(1))


def compile_testbench(workdir, gate_level=False):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if gate_level:
        output = workdir / "lethe_ctrl_gate_tb.vvp"
        sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", NETLIST]
        defines = ["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=" + GATE_DELAY]
    else:
        output = workdir / "lethe_ctrl_tb.vvp"
        sources = [ROOT / "rtl" / "lethe_ctrl.sv"]
        defines = []
    run(["iverilog", "-g2012", *defines, "-o", str(output), *map(str, sources), str(TESTBENCH)])
    return output


def run_testbench(vvp_path, case, n=None, vcd_path=None):
    command = ["vvp", "-n", str(vvp_path), "+case=" + case]
    if n is not None:
        command.append("+n=%d" % n)
    if vcd_path is not None:
        command.append("+vcd+" + str(vcd_path))
    output = run(command)
    lines = [line for line in output.splitlines() if line.startswith(("PASS", "FAIL"))]
    return lines == ["PASS " + case], output


def vcd_scope(vcd_path):
    """Scope of the lethe_ctrl instance, the shallowest one that declares ref_clk."""
    stack = []
    with open(vcd_path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["$scope"] and len(words) >= 3:
                stack.append(words[2])
            elif words[:1] == ["$upscope"]:
                if stack:
                    stack.pop()
            elif words[:1] == ["$var"] and len(words) >= 5 and words[4] == "ref_clk":
                return "/".join(stack)
            elif words[:1] == ["$enddefinitions"]:
                break
    raise LogicError("no scope with ref_clk in %s" % vcd_path)


def logic_power(vcd_path, workdir, minimum_share=0.9):
    vcd_path = Path(vcd_path)
    if not vcd_path.is_file():
        raise LogicError("no activity file %s" % vcd_path)
    if not NETLIST.is_file():
        raise LogicError("no netlist %s, run make rtl" % NETLIST)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ,
               LETHE_NETLIST=str(NETLIST),
               LETHE_VCD=str(vcd_path.resolve()),
               LETHE_VCD_SCOPE=vcd_scope(vcd_path))
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")], env=env)
    (workdir / "power.log").write_text(output)
    if re.search(r"^(Error|Warning: .*vcd)", output, re.MULTILINE | re.IGNORECASE):
        raise LogicError("sta reported a problem, see %s" % (workdir / "power.log"))

    counts = dict((name, int(value)) for name, value in
                  re.findall(r"^(vcd|unannotated|constant|clock|default|input)\s+(\d+)\s*$", output, re.MULTILINE))
    if "vcd" not in counts:
        raise LogicError("no annotation report in %s" % (workdir / "power.log"))
    share = counts["vcd"] / sum(counts.values())
    if share < minimum_share:
        raise LogicError("only %.1f %% of pins annotated from %s" % (100 * share, vcd_path))

    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", output, re.MULTILINE)
    if not total:
        raise LogicError("no total power in %s" % (workdir / "power.log"))
    power_mw = 1e3 * float(total.group(1))
    if not power_mw > 0:
        raise LogicError("total power %g mW" % power_mw)
    return power_mw, share


def logic_power_mw(vcd_path, workdir):
    power_mw, share = logic_power(vcd_path, workdir)
    print("logic_annotated_pct = %.1f" % (100 * share))
    print("logic_power_mw = %.4f" % power_mw)
    return power_mw


# calibration constants from the linear loop

F_REF = 50e6
BANDWIDTH_HZ = 2.5e6
FILTER = (10e3, 31.7e-12, 3.3e-12)
CAL_SAMPLES = 256
MOMENT_SAMPLES = 64
SIXTHS = 6
TZ_LOW, TZ_HIGH = 7, 29
GAIN_BITS = 12
SCALE_BITS = 21
N_VALUES = range(10, 21)


def closed_loop_bandwidth(gain, filt=FILTER):
    """-3 dB frequency of the type-II loop with open-loop gain gain (1 + s tz) / (s^2 (1 + s tp))."""
    r, c1, c2 = filt
    tz, tp = r * c1, r * c1 * c2 / (c1 + c2)
    frequency = np.logspace(4, 9, 50001)
    s = 2j * np.pi * frequency
    loop = gain * (1 + s * tz) / (s ** 2 * (1 + s * tp))
    magnitude = np.abs(loop / (1 + loop))
    below = np.nonzero(magnitude < 2 ** -0.5)[0]
    if len(below) == 0 or below[0] == 0:
        raise LogicError("no -3 dB point between 10 kHz and 1 GHz")
    return float(frequency[below[0]])


def gain_for_bandwidth(bandwidth=BANDWIDTH_HZ, filt=FILTER):
    low, high = 1e11, 1e16
    for _ in range(80):
        middle = (low * high) ** 0.5
        if closed_loop_bandwidth(middle, filt) < bandwidth:
            low = middle
        else:
            high = middle
    return (low * high) ** 0.5


def step_response(gain, filt=FILTER, samples=CAL_SAMPLES):
    """Count residual in VCO periods at reference edges 1 to samples after a step of N by one.

    The oscillator starts one period a reference cycle short of the new ratio, and the loop
    is solved exactly between samples.
    """
    r, c1, c2 = filt
    tz, tp = r * c1, r * c1 * c2 / (c1 + c2)
    period = 1 / F_REF
    # states: residual phase, the filter integral and its derivative
    a = np.array([[0.0, 1.0, tz], [0.0, 0.0, 1.0], [-gain / tp, 0.0, -1 / tp]])
    b = np.array([-F_REF, 0.0, 0.0])
    values, vectors = np.linalg.eig(a)
    step = (vectors @ np.diag(np.exp(values * period)) @ np.linalg.inv(vectors)).real
    drive = np.linalg.solve(a, (step - np.eye(3)) @ b)
    state = np.zeros(3)
    residual = []
    for _ in range(samples):
        state = step @ state + drive
        residual.append(state[0])
    return np.array(residual)


def moments(residual):
    """D and tz = M / D of a residual, with the baseline of samples 225 to 256 removed."""
    residual = np.asarray(residual, dtype=float)
    if residual.shape != (CAL_SAMPLES,):
        raise LogicError("a calibration window holds %d samples" % CAL_SAMPLES)
    base = residual[-32:].mean()
    corrected = residual - base
    d = corrected.sum()
    m = (np.arange(1, MOMENT_SAMPLES + 1) * corrected[:MOMENT_SAMPLES]).sum()
    return d, m / d


def targets(filt=FILTER):
    """D_target in VCO periods x reference cycles and tz_target in reference cycles."""
    return moments(step_response(gain_for_bandwidth(filt=filt), filt))


def gain_table():
    """(tz_target / tz)^0.9 x 4096 at whole cycles of tz from 7 to 29, and its drop to the next cycle."""
    tz_target = targets()[1]
    values = [round((tz_target / tz) ** 0.9 * 2 ** GAIN_BITS) for tz in range(TZ_LOW, TZ_HIGH + 1)]
    return values[:-1], [a - b for a, b in zip(values, values[1:])]


def scale_table():
    """N / (-D_target (N + s)) x 2^21 for each N, with D_target in sixths of a period."""
    d_target = -targets()[0] * SIXTHS
    return [round(2 ** SCALE_BITS * n / (d_target * (n + (1 if n <= 15 else -1)))) for n in N_VALUES]


def calibrated_bandwidth(start_ratio, rc_scale=1.0, passes=2):
    """Bandwidths of the linear loop after each pass of the calibration, without rounding.

    The loop starts at start_ratio times the target gain, with R C1 and R C2 scaled by rc_scale.
    """
    r, c1, c2 = FILTER
    filt = (r * rc_scale, c1, c2)
    d_target, tz_target = targets()
    gain = start_ratio * gain_for_bandwidth()
    bandwidths = []
    for _ in range(passes):
        d, tz = moments(step_response(gain, filt))
        gain *= d / d_target * (tz_target / tz) ** 0.9
        bandwidths.append(closed_loop_bandwidth(gain, filt))
    return bandwidths
