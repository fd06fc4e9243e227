import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_units  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def extracted():
    return (CASES / "merge_extracted.spice").read_text()


@pytest.fixture
def schematic():
    return (CASES / "merge_schematic.spice").read_text()


def merged_device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return merge_units.device(line)


def test_known_answer(extracted, schematic):
    text = merge_units.merge(extracted, schematic)
    _, nets, _, source = merged_device(text, "xs0")
    assert nets == ["s0", "vbp", "vdd", "vdd"]
    # drain s0 holds 0.4, 0.4 and 0.7 um2, whichever side Magic listed first
    assert source["ad"] == pytest.approx(0.5)
    assert source["as"] == pytest.approx((0.3 + 0.3 + 0.6) / 3)
    assert source["pd"] == pytest.approx((2.5 + 2.5 + 2.8) / 3)
    assert (source["m"], source["mult"]) == (3, 3)
    _, nets, _, cascode = merged_device(text, "xc0")
    assert nets == ["tail", "vcas", "s0", "vdd"]
    assert cascode["ad"] == pytest.approx(0.58)
    assert cascode["as"] == pytest.approx(0.45)


def test_dummy_dropped_and_capacitors_kept(extracted, schematic):
    text = merge_units.merge(extracted, schematic)
    assert sum(line.startswith("x") for line in text.splitlines()) == 2
    assert "C0 tail vdd 12.5f" in text and "C1 vbp vdd 3.1f" in text
    assert text.rstrip().endswith(".ends pair")


def test_unit_on_a_wrong_net_fails(extracted, schematic):
    with pytest.raises(ValueError, match="matches no schematic device"):
        merge_units.merge(extracted.replace("X5 s0 vcas tail", "X5 s0 vcas ref"), schematic)


def test_missing_unit_fails(extracted, schematic):
    lines = [line for line in extracted.splitlines() if not line.startswith("X4 ")]
    with pytest.raises(ValueError, match="2 units extracted"):
        merge_units.merge("\n".join(lines), schematic)


def test_garbled_parameter_fails(extracted, schematic):
    with pytest.raises(ValueError, match="not a number"):
        merge_units.merge(extracted.replace("ad=0.6 ", "ad=0.6x "), schematic)


def test_cut_short_fails(extracted, schematic):
    with pytest.raises(ValueError, match="cut short"):
        merge_units.merge(extracted.replace(".ends pair", ""), schematic)


def test_committed_schematic_parses():
    groups = merge_units.schematic_groups((ROOT / "spice" / "unit_array.spice").read_text())
    assert sum(count for _, _, count in groups.values()) == 2 * (490 + 49)
