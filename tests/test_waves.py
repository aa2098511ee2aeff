import pytest

from measure.waves import MeasureError, column, read_table


def test_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(outp) v(outn)\n 0 0.9 0.9\n 1e-9 1.0 0.8\n 2e-9 1.1 0.7\n")
    table = read_table(path)
    assert list(column(table, "v(outp)")) == [0.9, 1.0, 1.1]
    assert list(column(table, "v(outn)")) == [0.9, 0.8, 0.7]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 nan-ish\n 2e-9 1\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9\n 2e-9 1\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_not_finite_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 inf\n 2e-9 1\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 1\n")
    with pytest.raises(MeasureError):
        column(read_table(path), "v(b)")
