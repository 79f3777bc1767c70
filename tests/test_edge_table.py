import shutil
from pathlib import Path

import pytest

from strobe import edge_table

CASE = Path(__file__).parent / "cases" / "edge_table.csv"


def test_known_table():
    lines = edge_table.table_lines(edge_table.read_edges(CASE))
    assert lines[2:6] == [
        "| 10-90 % (ns) | 0.2 V rise | 0.2 V fall | 3 V rise | 3 V fall |",
        "|--------------|------------|------------|----------|----------|",
        "|          0.5 |      450.0 |      440.0 |        - |        - |",
        "|            3 |          - |          - |    500.5 |    390.2 |",
    ]
    assert lines[-1] == ("dispersion 110.25 ps: smallest delay 390.25 ps (3 ns, 3 V, fall), "
                         "largest 500.50 ps (3 ns, 3 V, rise)")


def test_row_order_does_not_matter(tmp_path):
    text = CASE.read_text().splitlines()
    flipped = tmp_path / "flipped.csv"
    flipped.write_text("\n".join([text[0]] + text[:0:-1]) + "\n")
    assert edge_table.table_lines(edge_table.read_edges(flipped)) == \
        edge_table.table_lines(edge_table.read_edges(CASE))


def test_rise_and_fall_keep_their_columns(tmp_path):
    swapped = tmp_path / "swapped.csv"
    swapped.write_text(CASE.read_text().replace("rise,3,3", "fall,3,3X").replace("fall,3,3,3", "rise,3,3,3")
                       .replace("fall,3,3X", "fall,3,3"))
    delays = edge_table.read_edges(swapped)
    assert delays[(3.0, 3.0, "fall")] == 500.5 and delays[(3.0, 3.0, "rise")] == 390.25


def test_missing_file_fails(tmp_path):
    with pytest.raises(edge_table.TableError, match="cannot read"):
        edge_table.read_edges(tmp_path / "none.csv")
    assert edge_table.main([str(tmp_path / "none.csv")]) == 1


@pytest.mark.parametrize("old, new, message", [
    ("440.0", "4x0.0", "line 3: unreadable row"),
    (",delay_ps", ",delay", "no column delay_ps"),
    ("f_0p5ns_0p2v,fall", "f_0p5ns_0p2v,rise", "appears twice"),
    ("f_3p0ns_3p0v,fall", "f_3p0ns_3p0v,down", "direction 'down'"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(CASE.read_text().replace(old, new, 1))
    with pytest.raises(edge_table.TableError, match=message):
        edge_table.read_edges(garbled)


def test_empty_table_fails(tmp_path):
    empty = tmp_path / "empty.csv"
    shutil.copy(CASE, empty)
    empty.write_text(CASE.read_text().splitlines()[0] + "\n")
    with pytest.raises(edge_table.TableError, match="holds no edges"):
        edge_table.read_edges(empty)
