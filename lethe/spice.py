import os
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from lethe import measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNER_SUPPLY = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}
# the drawn cells, whose design-time netlists are their merged extractions (make extracted), as in sign-off
DRAWN = ("lethe_ring", "lethe_bank")


def design_netlist(cell):
    """The netlist a design run takes for a cell outside sign-off: the extraction of a drawn cell, else its schematic."""
    if cell in DRAWN:
        return ROOT / "build/extracted" / f"{cell}.merged.spice"
    return ROOT / "build/xschem" / f"{cell}.spice"


class SimulationError(RuntimeError):
    pass


@dataclass
class Context:
    corner: str
    vdd: float
    workdir: Path
    header: Path
    netlist: Path
    wrappers: tuple
    schematic: tuple = ()

    def includes(self):
        lines = [f".include {self.header}"]
        if "sky130_fd_sc_hd.spice" not in self.header.read_text():
            lines.append(f".include {KIT_CELLS}")
        lines.append(f".include {self.netlist}")
        lines += [f".include {path}" for path in self.schematic]
        lines += [f".include {ROOT / 'spice' / name}" for name in self.wrappers]
        return "\n".join(lines)


def context(mode, cells, wrappers=("lethe_vco.spice",), schematic=()):
    """The corner, models and netlist that signoff gives, or the design-time ones under build/.

    Outside sign-off a drawn cell's netlist is its extraction under build/extracted. The cells in
    `schematic` come from their xschem netlists under build/ whatever signoff gives: they are the
    loads around a block that a configuration judges alone.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / mode / corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ.get("SIGNOFF_HEADER") or ROOT / "build/models" / f"{corner}.spice")
    if "SIGNOFF_NETLIST" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        sources = [design_netlist(cell) for cell in cells]
        for path in sources:
            if not path.is_file():
                raise FileNotFoundError(path)
        netlist = workdir / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in sources))
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_SUPPLY.get(corner, 1.8)))
    loads = tuple(ROOT / "build/xschem" / f"{cell}.spice" for cell in schematic)
    for path in (header, netlist, *loads):
        if not path.is_file():
            raise FileNotFoundError(path)
    return Context(corner, vdd, workdir, header, netlist, tuple(wrappers), loads)


def run(workdir, name, deck):
    """Run one deck in batch mode in workdir; returns the CPU seconds it took."""
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {name}, see {workdir / name}.log")
    return cpu


def run_many(workdir, decks, workers=None):
    """Run several decks side by side, one ngspice process each and at most workers at once.

    Returns their CPU seconds together.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    waiting, running, failed = list(decks), {}, []
    for name, deck in decks.items():
        (workdir / f"{name}.sp").write_text(deck)
    while waiting or running:
        while waiting and (workers is None or len(running) < workers):
            name = waiting.pop(0)
            log = open(workdir / f"{name}.log", "w")
            running[name] = (subprocess.Popen(["ngspice", "-b", str(workdir / f"{name}.sp")], cwd=workdir,
                                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), log)
        finished = [name for name, (process, _) in running.items() if process.poll() is not None]
        if not finished:
            time.sleep(0.1)
        for name in finished:
            process, log = running.pop(name)
            log.close()
            if process.returncode != 0:
                failed.append(name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if failed:
        raise SimulationError(f"ngspice failed on {', '.join(failed)}, see the logs in {workdir}")
    return cpu


def report(figures):
    """Print each figure as a line that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def stop_check(t_stop):
    """Control lines that quit with 1 when the last transient stopped short of t_stop."""
    return [f"if time[length(time) - 1] < {t_stop * 0.999:.6e}", "  echo simulation failed", "  quit 1", "end"]


def held_frequencies(workdir, name, points, vdd, t_start, t_stop):
    """Mean frequency of ph0 from t_start to t_stop in each run <name>_<index>.txt of a (band, volts) point."""
    freqs = []
    for index, (band, volts) in enumerate(points):
        wave = measure.read_wrdata(workdir / f"{name}_{index}.txt", ["ph0"])
        edges = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
        try:
            freqs.append(measure.mean_frequency(edges, t_start, t_stop))
        except ValueError as error:
            raise SimulationError(f"band {band} at {volts:.3f} V does not oscillate: {error}") from error
    return freqs


def transient(t_step, t_stop, max_step, wrdata, outputs, options="method=trap", commands=()):
    """A .control block for one transient that quits with 1 when the run stops short.

    ngspice -b returns 0 after a failed transient, and wrdata prints close time points as equal
    at its default precision.
    """
    return [
        f".option {options}",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        *commands,
        f"tran {t_step:.6e} {t_stop:.6e} 0 {max_step:.3e}",
        "let stop = 0",
        "let stop = time[length(time) - 1]",
        f"if stop < {t_stop * 0.999:.6e}",
        "  echo simulation failed",
        "  quit 1",
        "end",
        f"wrdata {wrdata} {' '.join(outputs)}",
        "quit 0",
        ".endc",
        ".end",
    ]
