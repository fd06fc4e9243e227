from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_bench_counts_mismatches():
    assert logic.bench_mismatches(case("logic_bench.log")) == 0
    assert logic.bench_mismatches(case("logic_bench_mismatch.log")) == 28


def test_bench_without_summary_fails():
    truncated = case("logic_bench_mismatch.log").split("delay_line_tb:")[0]
    with pytest.raises(ValueError, match="summary"):
        logic.bench_mismatches(truncated)
    with pytest.raises(ValueError, match="summary"):
        logic.bench_mismatches("")


def test_bench_cut_short_fails():
    short = case("logic_bench.log").replace("5000 clocks", "2500 clocks")
    with pytest.raises(ValueError, match="clocks"):
        logic.bench_mismatches(short)
    unchecked = case("logic_bench.log").replace("160512 outputs", "80256 outputs")
    with pytest.raises(ValueError, match="compared"):
        logic.bench_mismatches(unchecked)
    no_reset = case("logic_bench.log").replace("16 resets, 160512", "0 resets, 160000")
    with pytest.raises(ValueError, match="reset"):
        logic.bench_mismatches(no_reset)


def test_bench_with_two_summaries_fails():
    with pytest.raises(ValueError, match="found 2"):
        logic.bench_mismatches(case("logic_bench.log") * 2)


def test_reset_counts_unknown_outputs():
    assert logic.reset_unknowns(case("logic_reset.log")) == 0
    assert logic.reset_unknowns(case("logic_reset_unknown.log")) == 8


def test_reset_blind_or_garbled_fails():
    blind = case("logic_reset.log").replace("32 unknown before", "0 unknown before")
    with pytest.raises(ValueError, match="before reset"):
        logic.reset_unknowns(blind)
    short = case("logic_reset.log").replace("88 checks", "44 checks")
    with pytest.raises(ValueError, match="checks"):
        logic.reset_unknowns(short)
    garbled = case("logic_reset.log").replace("0 unknown outputs", "none unknown outputs")
    with pytest.raises(ValueError, match="summary"):
        logic.reset_unknowns(garbled)
