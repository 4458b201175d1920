"""pyrac.printed: the one reader of 'name = number' lines that the datasheet, the crossing table and
the offset spread share."""

import math

import pytest

from pyrac import printed


def test_lines_takes_figures_and_the_last_of_a_name():
    text = "sndr_db = 24.5\nnot a figure\ncodes: 1 2 3\nsndr_db = 25.1\npower_uw=1.0e1\nx = 1 2\n"
    assert printed.lines(text) == {"sndr_db": 25.1, "power_uw": 10.0}


def test_lines_keeps_nan_for_required_to_refuse():
    assert math.isnan(printed.lines("kick_lsb = nan\n")["kick_lsb"])


def test_figures_reads_logs_in_order(tmp_path):
    (tmp_path / "run.log").write_text("a = 1\nb = 2\n")
    (tmp_path / "post.log").write_text("b = 3\n")
    assert printed.figures(tmp_path) == {"a": 1.0, "b": 3.0}
    assert printed.figures(tmp_path, ("run.log",)) == {"a": 1.0, "b": 2.0}


def test_a_folder_without_logs_raises(tmp_path):
    with pytest.raises(printed.PrintedError):
        printed.figures(tmp_path)


def test_required_refuses_missing_and_not_finite(tmp_path):
    (tmp_path / "run.log").write_text("a = 1\nb = nan\nc = inf\n")
    assert printed.required(tmp_path, ["a"])["a"] == 1.0
    for name in ("b", "c", "d"):
        with pytest.raises(printed.PrintedError):
            printed.required(tmp_path, [name])
