# Device arrangement of the drawn arrays

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import arrays  # noqa: E402


def centroid(rows, name):
    points = [(slot, index) for index, row in enumerate(rows) for slot, unit in enumerate(row["units"]) if unit[0] == name]
    if not points:
        raise ValueError(f"no unit named {name}")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)), len(points)


def core_rows(first, last):
    return arrays.CORE["rows"][first:last]


def test_cell2_counts_and_common_centroid():
    rows = core_rows(2, 7)
    (m3, m3_count), (m4, m4_count) = centroid(rows, "M3"), centroid(rows, "M4")
    print(f"M3 {m3_count} fingers at {m3}, M4 {m4_count} at {m4}")
    assert (m3_count, m4_count) == (12, 57)
    assert m3 == pytest.approx(m4, abs=0.05)


def test_cell1_and_clamp_common_centroid():
    cell1 = [{"units": core_rows(0, 1)[0]["units"][:10]}]
    assert centroid(cell1, "M1")[0] == pytest.approx(centroid(cell1, "M2")[0])
    clamp = core_rows(1, 2)
    assert centroid(clamp, "Mc1")[0] == pytest.approx(centroid(clamp, "Mc2")[0])


def test_mirror_pairs_symmetric_about_the_centre():
    units = core_rows(12, 13)[0]["units"]
    names = [unit[0] for unit in units]
    middle = (len(units) - 1) / 2
    for name in {name[:-1] for name in names if name != "dummy"}:
        slots = [slot for slot, other in enumerate(names) if other[:-1] == name]
        assert len(slots) == 2 and sum(slots) / 2 == pytest.approx(middle), name


def test_every_row_ends_in_dummies_where_matched():
    for index in list(range(0, 11)) + [12]:
        units = arrays.CORE["rows"][index]["units"]
        assert units[0][0] == units[-1][0] == "dummy", index


def test_centroid_of_a_missing_device_fails():
    with pytest.raises(ValueError):
        centroid(core_rows(2, 7), "M9")
