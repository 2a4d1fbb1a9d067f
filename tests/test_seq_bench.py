"""Sequencer testbench: stimulus, trace reading and comparison"""

import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import seq_bench  # noqa: E402
import seq_reset  # noqa: E402
import seq_trace  # noqa: E402
from measure.seqref import OUTPUTS, POSITIVE, RESET_CLOCKS, STEPS, TIMEOUT, convert  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def stimulus():
    print("building a short stimulus")
    return seq_bench.build(random_frames=20)


def write_trace(path, samples):
    lines = [
        seq_trace.format_sample(clock, edge, sample[edge])
        for clock, sample in enumerate(samples)
        for edge in seq_trace.EDGES
    ]
    path.write_text("\n".join(lines + [f"end {len(samples)}"]) + "\n")


def test_stimulus_is_repeatable(stimulus):
    print("checking the fixed seed")
    again = seq_bench.build(random_frames=20)
    assert again.clocks == stimulus.clocks
    assert seq_bench.build(seed=2, random_frames=20).clocks != stimulus.clocks


def trailing_ones(code):
    count = 0
    while code & 1:
        code >>= 1
        count += 1
    return count


def test_stimulus_times_out_at_every_step(stimulus):
    print("checking the directed timeouts")
    directed = [
        sample["r"]["code"]
        for clock, sample in enumerate(stimulus.expected)
        if sample["r"]["eoc"] and stimulus.clocks[clock - 1].case in ("dp equal to dn", "md")
    ]
    variants = len(seq_bench.TIMEOUT_PINS)
    assert len(directed) == STEPS * variants
    steps = Counter(STEPS + 1 - trailing_ones(code) for code in directed)
    assert steps == {step: variants for step in range(1, STEPS + 1)}


def test_reference_trace_has_no_failures(stimulus, tmp_path):
    print("reading back the model's own trace")
    path = tmp_path / "trace.txt"
    write_trace(path, stimulus.expected)
    trace = seq_trace.read_trace(path, len(stimulus.clocks))
    assert seq_bench.compare(stimulus.expected, trace) == []


def test_swapped_dac_sides_are_caught(stimulus, tmp_path):
    print("checking a trace with sp and sn swapped")
    swapped = []
    for sample in stimulus.expected:
        swapped.append({
            edge: {**outputs, "sp": outputs["sn"], "sn": outputs["sp"]}
            for edge, outputs in sample.items()
        })
    path = tmp_path / "trace.txt"
    write_trace(path, swapped)
    trace = seq_trace.read_trace(path, len(stimulus.clocks))
    mismatches = seq_bench.compare(stimulus.expected, trace)
    differing = sum(
        outputs["sp"] != outputs["sn"]
        for sample in stimulus.expected[RESET_CLOCKS - 1:]
        for outputs in sample.values()
    )
    assert differing > 0
    assert len(mismatches) == 2 * differing
    assert {name for _, _, name, _, _ in mismatches} == {"sp", "sn"}


def test_swapped_edges_are_caught(stimulus, tmp_path):
    print("checking a trace with the edges swapped")
    swapped = [{"r": sample["f"], "f": sample["r"]} for sample in stimulus.expected]
    path = tmp_path / "trace.txt"
    write_trace(path, swapped)
    trace = seq_trace.read_trace(path, len(stimulus.clocks))
    names = {name for _, _, name, _, _ in seq_bench.compare(stimulus.expected, trace)}
    assert {"trk", "cmp_en", "sp", "sn"} <= names
    assert "eoc" not in names and "tq" not in names


def test_wrong_code_is_caught(stimulus, tmp_path):
    print("checking a trace with a wrong code")
    wrong = [{edge: dict(outputs) for edge, outputs in sample.items()} for sample in stimulus.expected]
    clock = next(index for index, sample in enumerate(wrong) if sample["r"]["eoc"] and sample["r"]["code"] == 127)
    wrong[clock]["r"]["code"] = convert([TIMEOUT]).code + 2
    path = tmp_path / "trace.txt"
    write_trace(path, wrong)
    trace = seq_trace.read_trace(path, len(stimulus.clocks))
    assert seq_bench.compare(stimulus.expected, trace) == [(clock, "r", "code", 127, 129)]


def test_unknown_output_is_a_mismatch(stimulus, tmp_path):
    print("checking a trace with an unknown output")
    path = tmp_path / "trace.txt"
    write_trace(path, stimulus.expected)
    lines = path.read_text().splitlines()
    fields = lines[2 * RESET_CLOCKS].split()
    fields[2 + OUTPUTS.index("eoc")] = "x"
    lines[2 * RESET_CLOCKS] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    trace = seq_trace.read_trace(path, len(stimulus.clocks))
    assert [(clock, edge, name) for clock, edge, name, _, _ in seq_bench.compare(stimulus.expected, trace)] == [
        (RESET_CLOCKS, "r", "eoc")
    ]


def test_missing_trace_fails(tmp_path):
    print("checking a missing trace")
    with pytest.raises(seq_trace.TraceError):
        seq_trace.read_trace(tmp_path / "none.txt", 1)


def test_garbled_trace_fails():
    print("checking a garbled trace")
    with pytest.raises(seq_trace.TraceError, match="bad field"):
        seq_trace.read_trace(CASES / "seq_trace_garbled.txt", 1)


def test_short_trace_fails():
    print("checking a short trace")
    with pytest.raises(seq_trace.TraceError, match="ends after 2 clocks"):
        seq_trace.read_trace(CASES / "seq_trace_short.txt", 3)


def test_unfinished_trace_fails():
    print("checking a trace without its end line")
    with pytest.raises(seq_trace.TraceError, match="no end line"):
        seq_trace.read_trace(CASES / "seq_trace_unfinished.txt", 2)


def test_unknown_pins_are_counted_by_bit():
    print("checking unknown outputs after reset")
    trace = seq_trace.read_trace(CASES / "seq_trace_unknown.txt", 3)
    assert seq_reset.unknown_pins(trace, first=1) == {"code3": 1, "tq4": 2}
    assert seq_reset.unknown_pins(trace, first=3) == {}
    assert len(seq_reset.unknown_pins(trace, first=0)) == 29
    assert seq_reset.last_unknown_clock(trace) == 2


def test_failed_tool_fails(tmp_path):
    print("checking a tool that cannot run or fails")
    with pytest.raises(seq_trace.TraceError, match="cannot run"):
        seq_trace.run([str(tmp_path / "no_simulator")], tmp_path / "log")
    with pytest.raises(seq_trace.TraceError, match="exited with 3"):
        seq_trace.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "log")


def copy_samples(samples):
    return [{edge: dict(outputs) for edge, outputs in sample.items()} for sample in samples]


def test_every_combination_is_sampled_at_every_comparison(stimulus):
    print("checking the directed combinations")
    directed = seq_bench.directed_frames(stimulus)
    combinations = Counter((frame.step, frame.plan[frame.step - 1]) for frame in directed)
    assert combinations == {
        (step, pins): 1 for step in range(1, STEPS + 1) for pins in seq_bench.COMBINATIONS
    }


def test_model_trace_is_clean(stimulus):
    print("checking the model's own directed frames")
    assert seq_bench.unclean(seq_bench.directed_frames(stimulus), stimulus.expected) == []


def directed_frame(stimulus, step, pins):
    return next(
        frame for frame in seq_bench.directed_frames(stimulus)
        if frame.step == step and frame.plan[frame.step - 1] == pins
    )


def test_code_of_no_clean_outcome_is_caught(stimulus):
    print("checking a code that mixes two outcomes")
    frame = directed_frame(stimulus, 3, (1, 0, 1))
    samples = copy_samples(stimulus.expected)
    end = frame.start + seq_bench.FRAME_CLOCKS
    clean = frame.clean_frames()
    assert samples[end]["r"]["code"] == clean[TIMEOUT].code

    # Decided high at comparison 3 with the LSB of a timeout
    samples[end]["r"]["code"] = clean[POSITIVE].code | 1
    failures = seq_bench.unclean(seq_bench.directed_frames(stimulus), samples)
    assert len(failures) == 1 and "comparison 3 with dp dn md 101" in failures[0]
    assert "no clean outcome" in failures[0]


def test_dac_against_a_recorded_decision_is_caught(stimulus):
    print("checking DAC controls that differ from the recorded decision")
    samples = copy_samples(stimulus.expected)
    frame = directed_frame(stimulus, 2, (0, 1, 0))
    edge = samples[frame.start + 2 + frame.step]["f"]
    edge["sp"], edge["sn"] = edge["sn"], edge["sp"]
    failures = seq_bench.unclean(seq_bench.directed_frames(stimulus), samples)
    assert len(failures) == 1 and "comparison 2 with dp dn md 010" in failures[0]
    assert "records a decision" in failures[0]


def test_dac_after_a_timeout_is_not_judged(stimulus):
    print("checking DAC controls after a timeout")
    samples = copy_samples(stimulus.expected)
    frame = directed_frame(stimulus, 2, (1, 0, 1))
    edge = samples[frame.start + 2 + frame.step]["f"]
    edge["sp"], edge["sn"] = edge["sn"], edge["sp"]
    assert seq_bench.unclean(seq_bench.directed_frames(stimulus), samples) == []


def test_missing_eoc_is_caught(stimulus):
    print("checking a directed frame without eoc")
    samples = copy_samples(stimulus.expected)
    frame = directed_frame(stimulus, 7, (0, 0, 0))
    samples[frame.start + seq_bench.FRAME_CLOCKS]["r"]["eoc"] = 0
    failures = seq_bench.unclean(seq_bench.directed_frames(stimulus), samples)
    assert len(failures) == 1 and "no eoc" in failures[0]
