import numpy as np
import pytest

from guelo.plots import read_print_table

TABLE = """                                Constant values
--------------------------------------------------------------------------------
Index   f0              f1
--------------------------------------------------------------------------------
0\t5.0e+02\t5.5e+02
1\t5.2e+02\t5.7e+02
2\t5.4e+02\t5.9e+02
"""


def test_reads_columns_in_order(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(TABLE)
    table = read_print_table(path, 2)
    assert table.shape == (3, 2)
    assert np.allclose(table[:, 0], [500, 520, 540])
    assert np.allclose(table[:, 1], [550, 570, 590])


@pytest.mark.parametrize("text", ["", TABLE.replace("5.7e+02", ""), TABLE.replace("5.9e+02", "x"),
                                  TABLE.replace("\n1\t", "\n7\t")])
def test_short_garbled_or_missing_table_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_print_table(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_print_table(tmp_path / "none.txt", 2)
