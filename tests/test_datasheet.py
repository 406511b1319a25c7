"""The datasheet's table writer."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))

import make_datasheet  # noqa: E402


def test_block_is_replaced_between_its_markers():
    text = "a\n<!-- begin model -->\nold\n<!-- end model -->\nb\n"
    out = make_datasheet.replace_block(text, "model", ["| x |"], "a run")
    assert "old" not in out and "| x |" in out and out.startswith("a\n") and out.endswith("b\n")


def test_missing_block_fails():
    with pytest.raises(make_datasheet.DatasheetError):
        make_datasheet.replace_block("no markers here\n", "model", ["| x |"], "a run")


def test_limits_and_typical():
    assert make_datasheet.limit({"min": -3, "max": 3}) == "-3 ... 3"
    assert make_datasheet.limit({"max": 5}) == "<= 5"
    assert make_datasheet.limit({}) == "none"
    assert make_datasheet.typical([("slow temp=27", 1.0), ("tt temp=27", 2.0)]) == "2"
    assert make_datasheet.typical([("tt temp=-20", 1.0), ("tt temp=105", 2.0)]) == "1 (-20 C) / 2 (105 C)"


def test_missing_model_log_fails(tmp_path):
    with pytest.raises(make_datasheet.DatasheetError):
        make_datasheet.model_table(str(tmp_path))
