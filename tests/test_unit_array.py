import pytest

from layout import unit_array


@pytest.fixture(scope="module")
def committed():
    return unit_array.read_placement()


def test_committed_placement(committed):
    counts = unit_array.tap_counts()
    unit_array.check_placement(committed, counts)
    assert len(committed) == 490
    assert committed[(0, 1)] == 0 and committed[(0, -1)] == 31


def test_centroids_known_answer():
    found = unit_array.centroids({(2, 0): 7, (-1, 3): 7, (-1, -3): 7, (4, 1): 2})
    assert found == {7: (3, 0, 0), 2: (1, 4, 1)}


def test_moved_unit_is_caught(committed):
    counts = unit_array.tap_counts()
    moved = dict(committed)
    cells = sorted(cell for cell, tap in committed.items() if tap == 10)
    others = sorted(cell for cell, tap in committed.items() if tap == 12)
    moved[cells[0]], moved[others[-1]] = 12, 10
    with pytest.raises(ValueError, match="tap 10 has its centroid") as error:
        unit_array.check_placement(moved, counts)
    assert "tap 12 has its centroid" in str(error.value)


def test_wrong_count_is_caught(committed):
    counts = unit_array.tap_counts()
    changed = dict(committed)
    cell = next(cell for cell, tap in committed.items() if tap == 5)
    changed[cell] = 26
    with pytest.raises(ValueError, match="tap 5 has 11 units, not 12"):
        unit_array.check_placement(changed, counts)


def test_end_taps_must_be_images(committed):
    counts = unit_array.tap_counts()
    swapped = dict(committed)
    swapped[(0, -1)], swapped[(0, 2)] = swapped[(0, 2)], 31
    with pytest.raises(ValueError, match="taps 0 and 31 are not images"):
        unit_array.check_placement(swapped, counts)


def test_garbled_placement_fails(tmp_path):
    lines = unit_array.PLACEMENT.read_text().split("\n")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(ValueError, match="expected 10 rows of 49 taps"):
        unit_array.read_placement(short)
    text = tmp_path / "text.txt"
    text.write_text(unit_array.PLACEMENT.read_text().replace(" 7", " x", 1))
    with pytest.raises(ValueError):
        unit_array.read_placement(text)
    with pytest.raises(FileNotFoundError):
        unit_array.read_placement(tmp_path / "missing.txt")


def test_drawn_pins_and_names(committed):
    cell = unit_array.Array(committed).build()
    names = {label.text for label in cell.labels}
    ports = {"vdd", "vbp", "vcas", "vbp_taps", "vcas_taps", "ref", *(f"tail{k}" for k in range(32))}
    assert ports | {"sref", *(f"s{k}" for k in range(32))} == names
    # one device pair for each unit and each dummy: 13 rows of 51 cells
    diffusions = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == unit_array.DIFF]
    assert len(diffusions) == 13 * 51
