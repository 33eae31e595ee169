import argparse
import json
import resource
import sys
import time

import numpy as np

from lethe import blocks, harness, model_cases
from lethe.model import BANDS, Capture, Filter, ModelParameters, Pump, Tuning
from lethe.spice import SimulationError

ROW_CASES = ["calibrated_n20", "calibrated_n10", "uncalibrated_n20", "uncalibrated_n10"]
# every calibrated setting lies in range 0, whose mismatch moves less with vctrl than range 1's
PUMP_RUNS = blocks.PUMP_RUNS + ((32, 0, 0.45), (32, 0, 1.05))
RELOCK_BOUND_US = model_cases.RELOCK_CYCLES / model_cases.F_REF * 1e6


def case_names(workdir):
    """Names of the cases in the results file of a cocotb run."""
    import xml.etree.ElementTree as tree

    root = tree.parse(workdir / "results.xml").getroot()
    return [case.get("name") for case in root.iter("testcase")]


# model parameters from the block runs

def pump_model(points):
    """The pump at code 32, range 1 and the preset voltage, with its code, range and voltage shapes."""
    table = {(p.code, p.range, p.volts): p for p in points}
    base = table[(32, 1, 0.83)]
    up, down = base.i_up / 32, base.i_dn / 32
    codes = sorted(code for code, range_bit, volts in table if range_bit == 1 and volts == 0.83)
    volts = sorted(v for code, range_bit, v in table if (code, range_bit) == (32, 1))
    low = table[(32, 0, 0.83)]
    voltage_points = [table[(32, 1, v)] for v in volts]
    low_volts = sorted(v for code, range_bit, v in table if (code, range_bit) == (32, 0))
    low_points = [table[(32, 0, v)] for v in low_volts]
    low_shape = {}
    if len(low_volts) > 1:
        low_shape = dict(
            low_volts=low_volts,
            low_up_volts=[p.i_up / low.i_up for p in low_points],
            low_down_volts=[p.i_dn / low.i_dn for p in low_points],
            low_offset_volts=[p.static_charge - (p.i_up - p.i_dn) * base.reset_pulse for p in low_points])
    return Pump(
        up_per_code=up, down_per_code=down,
        range_ratio=low.i_up / base.i_up, down_range_ratio=low.i_dn / base.i_dn,
        reset_delay=base.reset_pulse,
        codes=codes,
        up_codes=[table[(c, 1, 0.83)].i_up / c / up for c in codes],
        down_codes=[table[(c, 1, 0.83)].i_dn / c / down for c in codes],
        volts=volts,
        up_volts=[p.i_up / base.i_up for p in voltage_points],
        down_volts=[p.i_dn / base.i_dn for p in voltage_points],
        # the static charge less what the model's reset pulse gives from the mismatch
        offset_volts=[p.static_charge - (p.i_up - p.i_dn) * base.reset_pulse for p in voltage_points],
        **low_shape)


def model_parameters(ctx, capture_from=None):
    """Every block run at the corner, and the model built from them; returns (params, figures, cpu).

    capture_from, a model file of another run, gives the strobe delays instead of the capture's own run.
    """
    # the capture first, as the block that has failed to simulate at a corner
    if capture_from:
        capture = ModelParameters.from_dict(json.loads(open(capture_from).read())).capture
        delays = [capture.strobe_delay + delay for delay in capture.dither_delays]
        dither_cpu = 0.0
    else:
        delays, dither_cpu = blocks.fit_dither(ctx)
    bands, band_cpu = blocks.fit_bands(ctx)
    points, pump_cpu = blocks.fit_pump_table(ctx, PUMP_RUNS)
    lpf, filter_cpu = blocks.fit_filter(ctx, blocks.PRESET_VOLTS)
    r_source, r_switch, preset_cpu = blocks.fit_preset(ctx, lpf)
    bias_start, bias_cpu = blocks.fit_bias(ctx)

    divider_delays = [delay for band in bands for delay in band.divider_delays]
    if not divider_delays:
        raise SimulationError("no divider delay measured")
    params = ModelParameters(
        bands=[Tuning(band.volts, band.freqs, band.thresholds) for band in bands],
        divider_delay=float(np.mean(divider_delays)),
        pump=pump_model(points),
        filter=Filter(lpf.r, lpf.c1, lpf.c2, lpf.v_preset, r_source, r_switch),
        capture=Capture(strobe_delay=delays[0], dither_delays=[delay - delays[0] for delay in delays]),
        bias_start=bias_start)

    figures = {}
    for band in bands:
        tuning = params.bands[band.band]
        figures[f"band{band.band}_mhz_low"] = band.freqs[0] / 1e6
        figures[f"band{band.band}_mhz_preset"] = tuning.frequency(lpf.v_preset) / 1e6
        figures[f"band{band.band}_mhz_high"] = band.freqs[-1] / 1e6
    figures["tuning_drift_max_pct"] = 100 * max((band.drift for band in bands), key=abs)
    for point in points:
        key = f"pump_{point.code}_{point.range}_{point.volts:.2f}"
        figures[f"{key}_up_ua"] = point.i_up * 1e6
        figures[f"{key}_down_ua"] = point.i_dn * 1e6
        figures[f"{key}_static_fc"] = point.static_charge * 1e15
    figures.update({
        "reset_pulse_ps": params.pump.reset_delay * 1e12,
        "divider_delay_ps": params.divider_delay * 1e12,
        "filter_r_kohm": lpf.r / 1e3, "filter_c1_pf": lpf.c1 * 1e12, "filter_c2_pf": lpf.c2 * 1e12,
        "preset_v": lpf.v_preset, "preset_source_kohm": r_source / 1e3, "preset_switch_kohm": r_switch / 1e3,
        "bias_start_us": bias_start * 1e6,
        "strobe_delay_ps": delays[0] * 1e12,
        "dither_span_ps": (delays[-1] - delays[0]) * 1e12,
        "dither_step_min_ps": float(np.min(np.diff(delays))) * 1e12,
        "dither_step_max_ps": float(np.max(np.diff(delays))) * 1e12,
    })
    cpu = {"tuning": band_cpu, "pump": pump_cpu, "filter": filter_cpu + preset_cpu, "bias": bias_cpu,
           "dither": dither_cpu}
    return params, figures, cpu


def row_figures(results):
    """The rows from the four row cases, the worst of both calibrated cases where one is picked.

    Returns (figures, rows), rows holding None for a case without figures.
    """
    figures = {}
    rows = [results.get(case) for case in ROW_CASES]
    if all(rows):
        calibrated_20, calibrated_10, uncalibrated_20, uncalibrated_10 = rows
        relocks = [value for row in (calibrated_20, calibrated_10) for name, value in row.items()
                   if name.startswith("relock_")]
        if None in relocks:
            # a relock that has not settled by the end of its run prints the run's length, a bound
            print(f"a relock did not settle within {RELOCK_BOUND_US:g} us", file=sys.stderr)
        figures["relock_us"] = max(RELOCK_BOUND_US if value is None else value for value in relocks)
        figures["coldstart_us"] = max(calibrated_20["coldstart_us"], calibrated_10["coldstart_us"])
        figures["bw_n10_mhz"] = calibrated_10["bw_mhz"]
        figures["bw_n20_mhz"] = calibrated_20["bw_mhz"]
        figures["bw_uncal_n10_mhz"] = uncalibrated_10["bw_mhz"]
        figures["bw_uncal_n20_mhz"] = uncalibrated_20["bw_mhz"]
    return figures, rows


def sweep_figures(results):
    """The review's sweeps, summarised; a sweep whose cases failed prints nan."""
    figures = {}

    def pick(prefix):
        return {case: values for case, values in results.items() if case.startswith(prefix)}

    # strobe delays scaled (DR2)
    for n in (10, 20):
        for scale in (7, 14):
            figures[f"bw_strobe_{scale / 10:.1f}_n{n}_mhz"] = results.get(f"strobe_{scale}_n{n}", {}).get("bw_mhz")

    # error in D over N and lock phase (DR3), against the model's exact count
    errors = [values["d_error_pct"] for values in pick("d_error_").values()]
    figures["d_error_cases"] = len(errors)
    figures["d_error_max_pct"] = max(errors, key=abs) if errors else None
    figures["d_error_rms_pct"] = float(np.sqrt(np.mean(np.square(errors)))) if errors else None
    checks = [abs(values["d_check"]) for values in pick("d_error_").values()]
    figures["d_rebuild_mismatch"] = max(checks) if checks else None

    # calibrated bandwidth over seeds of wander and capture seam (DR4)
    for n in (10, 20):
        spread = [values["bw_mhz"] for case, values in results.items()
                  if case.startswith("seed_") and case.endswith(f"_n{n}")]
        row = results.get(f"calibrated_n{n}")
        if row:
            spread.append(row["bw_mhz"])
        figures[f"bw_seeds_n{n}"] = len(spread)
        figures[f"bw_seed_min_n{n}_mhz"] = min(spread) if spread else None
        figures[f"bw_seed_max_n{n}_mhz"] = max(spread) if spread else None
        figures[f"bw_seed_sigma_n{n}_pct"] = 100 * float(np.std(spread) / np.mean(spread)) if spread else None

    # calibrated bandwidth at N = 10, 15, 16 and 20, with the applied code and range (DR6, DR8)
    for n in (10, 15, 16, 20):
        values = results.get(f"calibrated_n{n}", {})
        figures[f"bw_cal_n{n}_mhz"] = values.get("bw_mhz")
        figures[f"code_n{n}"] = values.get("code")
        figures[f"range_n{n}"] = values.get("range")
    codes = [values["code"] for case, values in results.items() if "cal_done" in values and values["cal_done"]]
    figures["code_min"] = min(codes) if codes else None
    figures["code_max"] = max(codes) if codes else None

    # N ramped 10 to 20 and back (DR10)
    ramp = results.get("ramp", {})
    figures["ramp_failures"] = ramp.get("failures")
    figures["ramp_worst_us"] = ramp.get("worst_us")
    figures["ramp_lol"] = ramp.get("lol")

    # bandwidth after a write from the other end of the range (DR13)
    figures["bw_cross_n10_mhz"] = results.get("cross_n20_to_n10", {}).get("bw_mhz")
    figures["bw_cross_n20_mhz"] = results.get("cross_n10_to_n20", {}).get("bw_mhz")

    # control voltage in lock against the window, over every case
    volts = [values["vctrl_lock"] for values in results.values() if "vctrl_lock" in values]
    figures["vctrl_lock_min_v"] = min(volts) if volts else None
    figures["vctrl_lock_max_v"] = max(volts) if volts else None
    figures["locks_outside_window"] = sum(values.get("outside_window", 0) for values in results.values())

    # relock to the farthest in-band n, where the lock point nears a band's edge (DR25)
    relocks = {f"{case}.{name}": value for case, values in pick("d_error_").items()
               for name, value in values.items() if name.startswith("relock_")}
    figures["relock_edge_cases"] = len(relocks)
    figures["relock_edge_unsettled"] = sum(value is None for value in relocks.values())
    settled = [value for value in relocks.values() if value is not None]
    figures["relock_edge_worst_us"] = max(settled) if settled else None
    return figures


def report(figures):
    for name, value in figures.items():
        if value is None:
            print(f"{name} = nan")
        else:
            print(f"{name} = {value:.6g}")


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lethe model")
    parser.add_argument("--params", help="model parameters from an earlier run (JSON), instead of the block runs")
    parser.add_argument("--cases", nargs="*", help="cocotb cases to run, every case by default")
    parser.add_argument("--capture-from", help="strobe delays from the model file of another run, "
                                               "where the capture does not simulate at this corner")
    args = parser.parse_args()

    ctx = blocks.context("model")
    if args.params:
        params = ModelParameters.from_dict(json.loads(open(args.params).read()))
        block_cpu = 0.0
    else:
        try:
            params, figures, cpu = model_parameters(ctx, args.capture_from)
        except (SimulationError, ValueError) as error:
            print(f"block run failed: {error}", file=sys.stderr)
            return 1
        (ctx.workdir / "model.json").write_text(json.dumps(params.to_dict(), indent=1))
        print(f"block runs at {ctx.corner}: the ring and its bank extracted, the other blocks schematic "
              "with estimated wire loads")
        if args.capture_from:
            print(f"strobe delays not simulated here: taken from {args.capture_from}")
        report(figures)
        block_cpu = sum(cpu.values())
        report({f"{name}_cpu_s": seconds for name, seconds in cpu.items()})

    before = own_cpu()
    children_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    tests, failed, results = harness.run_cases(ctx.workdir / "cocotb", "lethe.model_cases",
                                               args.cases or None, params)
    case_cpu = own_cpu() - before + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - children_before
    print(f"model cases at {ctx.corner}: {tests} run, {failed} failed")
    for case, values in results.items():
        print(f"case {case}: " + ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                                           for name, value in values.items()))

    figures, rows = row_figures(results)
    print(f"rows from the model at {ctx.corner}, lethe_ctrl RTL against the sampled loop")
    report(figures)
    print(f"sweeps of the design review at {ctx.corner}, from the model")
    report(sweep_figures(results))
    cpu = {"model_block_cpu_s": block_cpu, "model_case_cpu_s": case_cpu, "model_cpu_s": block_cpu + case_cpu}
    report(cpu)
    failures = sorted(case for case in case_names(ctx.workdir / "cocotb") if case not in results)
    if failures:
        print(f"cases that failed: {', '.join(failures)}")
    missing = [case for case, row in zip(ROW_CASES, rows) if not row]
    if missing or not tests:
        print(f"row cases without figures: {', '.join(missing) or 'all'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
