import argparse
import json
import resource
import sys
import time

import numpy as np

from lethe import blocks, harness
from lethe.model import BANDS, Capture, Filter, ModelParameters, Pump, Tuning
from lethe.spice import SimulationError

ROW_CASES = ["calibrated_n20", "calibrated_n10", "uncalibrated_n20", "uncalibrated_n10"]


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
        offset_volts=[p.static_charge - (p.i_up - p.i_dn) * base.reset_pulse for p in voltage_points])


def model_parameters(ctx):
    """Every block run at the corner, and the model built from them; returns (params, figures, cpu)."""
    bands, band_cpu = blocks.fit_bands(ctx)
    points, pump_cpu = blocks.fit_pump_table(ctx)
    lpf, filter_cpu = blocks.fit_filter(ctx, blocks.TUNING_START_VOLTS)
    r_source, r_switch, preset_cpu = blocks.fit_preset(ctx, lpf)
    bias_start, bias_cpu = blocks.fit_bias(ctx)
    delays, dither_cpu = blocks.fit_dither(ctx)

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
    parser.add_argument("--cases", nargs="*", help="cocotb cases to run, the rows' cases by default")
    args = parser.parse_args()

    ctx = blocks.context("model")
    if args.params:
        params = ModelParameters.from_dict(json.loads(open(args.params).read()))
        block_cpu = 0.0
    else:
        try:
            params, figures, cpu = model_parameters(ctx)
        except (SimulationError, ValueError) as error:
            print(f"block run failed: {error}", file=sys.stderr)
            return 1
        (ctx.workdir / "model.json").write_text(json.dumps(params.to_dict(), indent=1))
        print(f"block runs at {ctx.corner}, schematic with estimated wire loads")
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
        report({f"{case}.{name}": value for name, value in values.items()})

    figures = {}
    rows = [results.get(case) for case in ROW_CASES]
    if all(rows):
        calibrated_20, calibrated_10, uncalibrated_20, uncalibrated_10 = rows
        relocks = [value for row in (calibrated_20, calibrated_10) for name, value in row.items()
                   if name.startswith("relock_")]
        figures["relock_us"] = None if None in relocks else max(relocks)
        figures["coldstart_us"] = max(calibrated_20["coldstart_us"], calibrated_10["coldstart_us"])
        figures["bw_n10_mhz"] = calibrated_10["bw_mhz"]
        figures["bw_n20_mhz"] = calibrated_20["bw_mhz"]
        figures["bw_uncal_n10_mhz"] = uncalibrated_10["bw_mhz"]
        figures["bw_uncal_n20_mhz"] = uncalibrated_20["bw_mhz"]
    figures["model_block_cpu_s"] = block_cpu
    figures["model_case_cpu_s"] = case_cpu
    figures["model_cpu_s"] = block_cpu + case_cpu
    print(f"rows from the model at {ctx.corner}, lethe_ctrl RTL against the sampled loop")
    report(figures)
    missing = [case for case, row in zip(ROW_CASES, rows) if not row]
    if missing or failed or figures.get("relock_us") is None:
        print(f"cases without figures: {', '.join(missing) or 'none'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
