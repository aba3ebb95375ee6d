from pathlib import Path

import pytest

from whisar.wrdata import TableError, column, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_header_and_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time v(a) top\n 0 0.5 1\n 1e-9 0.7 2\n")
    table = read_table(path)
    print("wrdata: three columns, two rows")
    assert table["time"] == [0.0, 1e-9]
    assert table["v(a)"] == [0.5, 0.7]
    assert column(table, "top") == [1.0, 2.0]


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_header.dat", "empty.dat", "absent.dat"])
def test_bad_tables_fail(name):
    print(f"wrdata: {name} must fail")
    with pytest.raises(TableError):
        read_table(CASES / name)


def test_missing_column_is_named(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time top\n 0 1\n 1e-9 2\n")
    with pytest.raises(TableError, match="done"):
        column(read_table(path), "done")


def test_backwards_scale_fails(tmp_path):
    path = tmp_path / "back.dat"
    path.write_text(" time top\n 1e-9 1\n 0 2\n")
    with pytest.raises(TableError):
        read_table(path)
