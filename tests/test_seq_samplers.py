"""Count of the flip-flops that sample each decision"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import seq_samplers  # noqa: E402
from measure.samplers import NetlistError, Netlist, count, depends, lane  # noqa: E402

CASES = Path(__file__).parent / "cases"


def netlist(tmp_path, name):
    print(f"synthesising {name}")
    path = seq_samplers.synthesise([CASES / f"{name}.sv"], name, tmp_path)
    return Netlist.read(path, name)


def clocks(levels, decision=(1, 0, 0)):
    """One clock for each en level, with decision at every falling edge."""
    return [({"en": level}, (0, 0, 0), decision) for level in levels]


def test_lanes_follow_each_pin():
    print("checking the lanes of dp, dn and md")
    assert lane(1, 0, 0) == 4 and lane(0, 1, 1) == 3
    assert depends(0xF0, "dp") and not depends(0xF0, "dn") and not depends(0xF0, "md")
    assert depends(0xCC, "dn") and not depends(0xCC, "dp")
    assert depends(0xAA, "md") and not depends(0xAA, "dn")

    # dp and not dn, which also changes with dn
    both = 0xF0 & ~0xCC & 0xFF
    assert depends(both, "dp") and depends(both, "dn") and not depends(both, "md")
    assert not depends(0x00, "dp") and not depends(0xFF, "md")


def test_two_flops_on_dp_count_two(tmp_path):
    two = netlist(tmp_path, "samplers_two")
    print("counting with en high, then low, and the reverse")
    for levels in ([1] * 5 + [0] * 5, [0] * 5 + [1] * 5):
        result = count(two, clocks(levels))
        assert result.largest == {"dp": 2, "dn": 1, "md": 1}
        assert result.overall == 2
        assert result.edges["dp"] == 10
        assert sorted(result.example["dp"][2]) == ["first", "second"]


def test_second_flop_idle_counts_one(tmp_path):
    two = netlist(tmp_path, "samplers_two")
    print("counting with en low throughout")
    assert count(two, clocks([0] * 10)).largest == {"dp": 1, "dn": 1, "md": 1}


def test_one_state_counts_one(tmp_path):
    once = netlist(tmp_path, "samplers_one_state")
    print("counting a flop that samples dp in one state of eight")
    result = count(once, clocks([1] * 40))
    assert result.largest == {"dp": 1, "dn": 0, "md": 0}
    assert result.edges == {"dp": 5, "dn": 0, "md": 0}
    assert result.example["dp"][1] == "fall"


def test_missing_netlist_fails(tmp_path):
    print("reading a missing netlist")
    with pytest.raises(NetlistError, match="no netlist"):
        Netlist.read(tmp_path / "none.json")


def test_garbled_netlist_fails():
    print("reading a garbled netlist")
    with pytest.raises(NetlistError, match="not JSON"):
        Netlist.read(CASES / "samplers_garbled.json")


def test_enable_flops_are_refused(tmp_path):
    print("reading a netlist with enable flip-flops left in")
    path = tmp_path / "raw.json"
    source = (CASES / "samplers_two.sv").resolve()
    seq_samplers.seq_trace.run(
        ["yosys", "-p", f"read_slang {source}; synth -flatten -top samplers_two; write_json {path}"],
        tmp_path / "yosys.log",
    )
    with pytest.raises(NetlistError, match="not a plain gate"):
        Netlist.read(path, "samplers_two")


def test_missing_port_fails(tmp_path):
    print("reading a netlist without md")
    source = tmp_path / "no_md.sv"
    source.write_text("module no_md (input logic clk, en, dp, dn, output logic q);\n"
                      "    always_ff @(negedge clk) q <= dp ^ dn;\nendmodule\n")
    path = seq_samplers.synthesise([source], "no_md", tmp_path)
    with pytest.raises(NetlistError, match="lacks the ports md"):
        Netlist.read(path, "no_md")


def test_failed_synthesis_fails(tmp_path):
    print("synthesising a source that does not parse")
    source = tmp_path / "broken.sv"
    source.write_text("module broken (input logic clk;\nendmodule\n")
    with pytest.raises(seq_samplers.TraceError):
        seq_samplers.synthesise([source], "broken", tmp_path)


def test_stimulus_is_repeatable():
    print("checking the fixed seed")
    assert seq_samplers.stimulus(clocks=200) == seq_samplers.stimulus(clocks=200)
    assert seq_samplers.stimulus(seed=2, clocks=200) != seq_samplers.stimulus(clocks=200)
    decisions = {clock[2] for clock in seq_samplers.stimulus(clocks=2000)}
    assert len(decisions) == 8
