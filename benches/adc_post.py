#!/usr/bin/env python3
"""Figures of the whole-converter benches"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import adc, budget  # noqa: E402
from measure.spectrum import SpectrumError, sndr_db  # noqa: E402
import adc_plan  # noqa: E402

INPUT_TOLERANCE = 1e-6

# The band edges may dither by one step of the offset scans
SCAN_STEP = 1.25e-3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise adc.WaveformError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise adc.WaveformError("SIGNOFF_VDD is not set")
    return float(value)


def dc_figures(table, vdd):
    period = adc.clock_period(table, vdd)
    record = adc.read_conversions(table, vdd, period)
    conversions = record.conversions
    plan = adc_plan.sequence()
    print(f"read {len(conversions)} conversions against {len(plan)} planned")
    if len(conversions) < len(plan):
        raise adc.WaveformError("fewer conversions than planned inputs")

    # Pair conversions with the plan in order
    first = adc.match_inputs(conversions, [adc_plan.FIRST_INPUT], INPUT_TOLERANCE)
    scan = adc.match_inputs(conversions, adc_plan.OFFSET_SCAN, INPUT_TOLERANCE)
    dc = adc.match_inputs(conversions, adc_plan.DC_INPUTS, INPUT_TOLERANCE)
    centres = adc.match_inputs(conversions, adc_plan.BAND_CENTRES, INPUT_TOLERANCE)
    if conversions[0] is not first[0]:
        raise adc.WaveformError("the first conversion after enable did not sample the first input")

    # Offset from the middle band's edges
    offset, half_width = adc.middle_band_offset([c.vdiff for c in scan], [c.code for c in scan], SCAN_STEP)
    print(f"offset {offset * 1e3:.3f} mV, middle band half-width {half_width * 1e3:.3f} mV")
    hold = adc.decision_hold(table, vdd)
    print(f"decisions held {hold * 1e9:.3f} ns after the falling clk edge at least")
    need = budget.get(budget.read(), "budget_need")
    settle = adc.decision_settle(table, vdd)
    print(f"decisions settled {settle * 1e9:.3f} ns after the rising clk edge at the latest, "
          f"needed {need * 1e9:.3f} ns after it")

    # Errors after the offset is removed
    dc_errors = adc.code_errors(first + dc, offset)
    centre_errors = adc.code_errors(centres, offset)
    for conv, error in zip(first + dc + centres, dc_errors + centre_errors):
        print(f"  input {conv.vdiff * 1e3:10.4f} mV  code {conv.code:3d}  error {error:+d}")
    control = adc.control_delay(table, vdd)
    print(f"trk falls {control * 1e9:.3f} ns after the falling clk edge")
    undecided, edges = adc.count_undecided(table, vdd, need)
    print(f"{edges} comparison cycles sampled {need * 1e9:.3f} ns after the rising edge")

    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"middle_half_width_mv = {half_width * 1e3:.4f}")
    print(f"decision_hold_ns = {hold * 1e9:.4f}")
    print(f"decision_settle_ns = {settle * 1e9:.4f}")
    print(f"decision_slack_ns = {(need - settle) * 1e9:.4f}")
    print(f"control_ns = {control * 1e9:.4f}")
    print(f"code_error = {adc.worst_magnitude(dc_errors)}")
    print(f"first_error = {abs(dc_errors[0])}")
    print(f"band_errors = {sum(1 for e in centre_errors if e != 0)}")
    print(f"eoc_errors = {record.eoc_errors}")
    print(f"undecided_edges = {undecided}")


def idle_figures(table, vdd):
    period = adc.clock_period(table, vdd)
    time = adc.signal(table, "time")
    restarts = adc.crossings(time, adc.signal(table, "en"), vdd / 2, rising=True)
    if len(restarts) != 1:
        raise adc.WaveformError(f"en rose {len(restarts)} times, once planned")
    record = adc.read_conversions(table, vdd, period, restarts)
    planned = adc_plan.idle_sequence()
    print(f"read {len(record.conversions)} conversions against {len(planned)} planned")
    if len(record.conversions) < len(planned):
        raise adc.WaveformError("fewer conversions than planned inputs")
    conversions = record.conversions[:len(planned)]

    # Pair conversions with the plan in order
    values = [value for value, _ in planned]
    for conv, value in zip(conversions, values):
        if abs(conv.vdiff - value) > INPUT_TOLERANCE:
            raise adc.WaveformError(f"conversion at {conv.sample_time * 1e6:.3f} us sampled "
                                    f"{conv.vdiff * 1e3:.4f} mV, planned {value * 1e3:.4f} mV")
    after_idle = conversions[:len(adc_plan.IDLE_INPUTS)]
    scan = conversions[len(adc_plan.IDLE_INPUTS) + 1:]

    # Offset from the middle band's edges, then errors of the conversions after idle
    offset, half_width = adc.middle_band_offset([c.vdiff for c in scan], [c.code for c in scan], SCAN_STEP)
    print(f"offset {offset * 1e3:.3f} mV, middle band half-width {half_width * 1e3:.3f} mV")
    errors = adc.code_errors(after_idle, offset)
    for conv, error in zip(after_idle, errors):
        print(f"  after idle: input {conv.vdiff * 1e3:10.4f} mV  code {conv.code:3d}  error {error:+d}")
    print(f"idle_error = {adc.worst_magnitude(errors)}")
    print(f"eoc_errors = {record.eoc_errors}")


def sine_figures(table, vdd, count):
    period = adc.clock_period(table, vdd)
    record = adc.read_conversions(table, vdd, period)
    conversions = record.conversions[-count:]
    if len(conversions) < count:
        raise adc.WaveformError(f"only {len(conversions)} conversions, {count} needed")
    codes = [c.code for c in conversions]
    result = sndr_db(codes)
    print(f"codes {' '.join(str(c) for c in codes)}")
    print(f"sndr_db = {result:.3f}")
    print(f"eoc_errors = {record.eoc_errors}")


MODE_INPUTS = [0.3, 0.0103, -0.5]


def mode_figures(table, vdd):
    period = adc.clock_period(table, vdd)
    record = adc.read_conversions(table, vdd, period)
    time = adc.signal(table, "time")
    disable = adc.crossings(time, adc.signal(table, "en"), vdd / 2, rising=False)
    if len(disable) != 1:
        raise adc.WaveformError("the enable pin must fall exactly once")

    # The frame in flight when en falls still ends with eoc; nothing may follow it
    late = [c for c in record.conversions if c.eoc_time > disable[0] + adc.FRAME_CLOCKS * period]
    converted = [c for c in record.conversions if c not in late]
    matched = adc.match_inputs(converted, MODE_INPUTS, INPUT_TOLERANCE)
    errors = adc.code_errors(matched, 0.0)
    for conv, error in zip(matched, errors):
        print(f"  input {conv.vdiff * 1e3:10.4f} mV  code {conv.code:3d}  error {error:+d}")
    print(f"inflight_error = {adc.worst_magnitude(errors)}")
    print(f"eoc_after_disable = {len(late)}")
    print(f"eoc_errors = {record.eoc_errors}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["dc", "idle", "sine", "mode"])
    parser.add_argument("--file", help="waveform file in the run folder")
    parser.add_argument("--count", type=int, default=32, help="conversions in the sine record")
    args = parser.parse_args()
    try:
        vdd = supply()
        name = args.file or f"adc_{args.mode}.txt"
        table = adc.load_table(run_folder() / name)
        if args.mode == "dc":
            dc_figures(table, vdd)
        elif args.mode == "idle":
            idle_figures(table, vdd)
        elif args.mode == "sine":
            sine_figures(table, vdd, args.count)
        else:
            mode_figures(table, vdd)
    except (adc.WaveformError, budget.BudgetError, SpectrumError, ValueError) as error:
        print(f"adc_post failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
