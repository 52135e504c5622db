import pytest

from guelo import mainjob

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MET = "| Power (transistors) | at most 12 | 3.4 | mW | tt | 3.4 | 3.4 | met on the schematic |\n"
MISSED = "| Jitter (model) | at most 12 | 93.9 | ps | tt | 93.9 | 93.9 | missed on the schematic |\n"
EMPTY = "| Relock (model) | at most 2 |  | us |  |  |  | not measured |\n"


def write(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    return path


def test_met_and_missed_rows_pass(tmp_path, capsys):
    assert mainjob.main([write(tmp_path, HEAD + MET + MISSED)]) == 0
    assert "missed, Jitter (model)" in capsys.readouterr().out


@pytest.mark.parametrize("rows", [MET + EMPTY, EMPTY + MET])
def test_a_row_without_figure_fails_in_either_order(tmp_path, rows):
    assert mainjob.main([write(tmp_path, HEAD + rows)]) == 1


def test_missing_table_fails(tmp_path):
    assert mainjob.main([tmp_path / "none.md"]) == 1


@pytest.mark.parametrize("text", ["", HEAD, HEAD + "| Power | at most 12 | 3.4 |\n", "no table at all\n"])
def test_empty_or_garbled_table_fails(tmp_path, text):
    assert mainjob.main([write(tmp_path, text)]) == 1
