"""Trim search options taken from the run's environment"""

import pytest

from benches import trim


@pytest.mark.parametrize("seed, sample", [("7", True), ("1", True), ("", False), (" ", False), (None, False)])
def test_mismatch_sample_follows_the_seed(monkeypatch, seed, sample):
    print(f"reading SIGNOFF_SEED={seed!r}")
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert trim.mismatch_sample() is sample


def test_fixed_code_reads_the_bench_parameter(monkeypatch):
    print("reading SIGNOFF_FIXED_CODE")
    monkeypatch.delenv("SIGNOFF_FIXED_CODE", raising=False)
    assert trim.fixed_code() is None
    monkeypatch.setenv("SIGNOFF_FIXED_CODE", "14")
    assert trim.fixed_code() == 14
