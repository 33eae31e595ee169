import os
import re
import subprocess
from pathlib import Path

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
