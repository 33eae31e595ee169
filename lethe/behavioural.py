import argparse
import pathlib
import resource
import subprocess
import sys

import numpy as np
from scipy.linalg import expm

from lethe import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = "benches/loop_behavioural.sp"
WAVES = "loop_behavioural.txt"
SIGNALS = ["ref", "fb", "vco", "pump", "vctrl"]

F_REF = 50e6
N = 20
PUMP = 48e-6
GAIN = 500e6
R = 10e3
C1 = 32e-12
C2 = 3.2e-12

THRESHOLD = 0.9
SETTLE_TOLERANCE = 5e-12
CORRECTION_THRESHOLD = 20e-12


def run(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / WAVES
    waves.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "loop_behavioural.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "-D", f"outdir={folder}", DECK],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0 or not waves.exists():
        raise RuntimeError(f"ngspice failed, see {folder / 'loop_behavioural.log'}")
    return waves, cpu


def linear_loop():
    natural = np.sqrt(PUMP * GAIN / (N * (C1 + C2)))
    zeta = 0.5 * R * C1 * natural
    return natural / (2 * np.pi), zeta


def linear_bandwidth():
    freqs = np.logspace(4, 9, 4001)
    s = 2j * np.pi * freqs
    series = C1 * C2 / (C1 + C2)
    impedance = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * series))
    open_loop = PUMP * GAIN / N * impedance / s
    return measure.closed_loop_bandwidth(freqs, np.abs(open_loop / (1 + open_loop)))


def linear_phase_error(initial_error, times):
    # states: fb - ref in s, vctrl and the C1 node in V, averaged over a reference cycle
    system = np.array([
        [0.0, -GAIN / (N * F_REF), 0.0],
        [PUMP * F_REF / C2, -1 / (R * C2), 1 / (R * C2)],
        [0.0, 1 / (R * C1), -1 / (R * C1)],
    ])
    state = np.array([initial_error, 0.0, 0.0])
    elapsed = np.diff(times, prepend=times[0])
    errors = []
    for step in elapsed:
        state = expm(system * step) @ state
        errors.append(state[0])
    return np.array(errors)


def figures(waves):
    data = measure.read_wrdata(waves, SIGNALS)
    time = data["time"]
    ref = measure.crossings(time, data["ref"], THRESHOLD, "rise")
    fb = measure.crossings(time, data["fb"], THRESHOLD, "rise")
    vco = measure.crossings(time, data["vco"], THRESHOLD, "rise")
    ref_paired, error = measure.phase_errors(ref, fb)
    stop = time[-1]

    settle = measure.settle_time(ref_paired, error, SETTLE_TOLERANCE) - ref_paired[0]
    model = linear_phase_error(error[0], ref_paired)
    model_settle = measure.settle_time(ref_paired, model, SETTLE_TOLERANCE) - ref_paired[0]
    mismatch = np.max(np.abs(error - model)) / np.abs(error[0])
    natural, zeta = linear_loop()

    return {
        "freq_error_ppm": measure.freq_error_ppm(vco, N * F_REF, stop - 1e-6, stop),
        "phase_wander_ps": measure.phase_wander_ps(ref, fb, 16),
        "count_error": measure.count_error(vco, fb, N, 10),
        "correction_sign": measure.correction_sign(time, data["pump"], ref, fb,
                                                   CORRECTION_THRESHOLD),
        "initial_error_ns": error[0] * 1e9,
        "settle_us": settle * 1e6,
        "linear_settle_us": model_settle * 1e6,
        "linear_mismatch_pct": mismatch * 100,
        "linear_fn_mhz": natural / 1e6,
        "linear_zeta": zeta,
        "linear_bw_mhz": linear_bandwidth() / 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lethe.behavioural")
    parser.add_argument("folder", nargs="?", default="/tmp/run_measure")
    args = parser.parse_args(argv)
    waves, cpu = run(args.folder)
    for name, value in figures(waves).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
