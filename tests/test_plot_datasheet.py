import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_print_reader_keeps_order_and_values():
    values = plot_datasheet.read_print(os.path.join(CASES, "trim_codes_print.txt"))
    assert list(values) == pytest.approx([1.1, 1.05, 1.0, 0.95])


def test_print_reader_fails_on_gap_garble_and_absence(tmp_path):
    gap = tmp_path / "gap.txt"
    gap.write_text("0\t1.1\n2\t1.0\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0\t1.1\n1\tnan?\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("Index vcode\n")
    for path in (gap, garbled, empty, tmp_path / "absent.txt"):
        with pytest.raises(plot_datasheet.BenchError):
            plot_datasheet.read_print(str(path))


def test_figure_reader(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_c = 0.135\ntrim_code = 15\n")
    assert plot_datasheet.read_figure(str(log), "trim_code") == 15
    with pytest.raises(plot_datasheet.BenchError):
        plot_datasheet.read_figure(str(log), "gain_r1")
