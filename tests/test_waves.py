import numpy as np
import pytest

from mootrim.waves import TableError, read_table

HEADER = " time            v(out)          v(in)\n"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path / "w.txt", HEADER
                 + " 0.0e+00  1.8e+00  0.0e+00\n"
                 + " 1.0e-12  0.9e+00  0.5e+00\n"
                 + " 2.0e-12  0.0e+00  1.8e+00\n")
    table = read_table(path)
    assert list(table) == ["time", "v(out)", "v(in)"]
    np.testing.assert_allclose(table["time"], [0, 1e-12, 2e-12])
    np.testing.assert_allclose(table["v(out)"], [1.8, 0.9, 0.0])
    np.testing.assert_allclose(table["v(in)"], [0.0, 0.5, 1.8])


def test_selects_requested_names(tmp_path):
    path = write(tmp_path / "w.txt", HEADER + " 0 1 2\n 1 3 4\n")
    table = read_table(path, ["v(in)", "time"])
    assert set(table) == {"v(in)", "time"}
    np.testing.assert_allclose(table["v(in)"], [2, 4])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    HEADER,
    HEADER + " 0 1\n",
    HEADER + " 0 1 2 3\n",
    HEADER + " 0 1 2\n 1 x 2\n",
    HEADER + " 0 1 2\n 1 nan 2\n",
    " time v(a) v(a)\n 0 1 2\n",
], ids=["empty", "blank", "no-rows", "short-row", "long-row", "garbled", "nan", "repeated-name"])
def test_bad_table_fails(tmp_path, text):
    path = write(tmp_path / "w.txt", text)
    with pytest.raises(TableError):
        read_table(path)


def test_missing_name_fails(tmp_path):
    path = write(tmp_path / "w.txt", HEADER + " 0 1 2\n")
    with pytest.raises(TableError, match="v\\(late\\)"):
        read_table(path, ["time", "v(late)"])
