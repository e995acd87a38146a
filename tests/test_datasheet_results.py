import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_results  # noqa: E402


def test_worst_follows_the_bound_in_either_order():
    upper, lower = {"max": 7}, {"min": 3}
    for measured in ([("tt", 5.9), ("ss_hot", 6.4)], [("ss_hot", 6.4), ("tt", 5.9)]):
        assert datasheet_results.worst(upper, measured) == (6.4, "ss_hot")
        assert datasheet_results.worst(lower, measured) == (5.9, "tt")


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nloss,tt,5.9,dB,x\nloss,ss_hot,6.4,dB,x\ngain,tt,8,dB,x\n")
    assert datasheet_results.read_values(path) == {"loss": [("tt", 5.9), ("ss_hot", 6.4)], "gain": [("tt", 8.0)]}
    for text in ["row,where,value,unit,netlist\nloss,tt,abc,dB,x\n", "row,where,value,unit,netlist\nloss,tt,nan,dB,x\n",
                 "row,where,value,unit,netlist\n"]:
        path.write_text(text)
        with pytest.raises(ValueError):
            datasheet_results.read_values(path)
    with pytest.raises(FileNotFoundError):
        datasheet_results.read_values(tmp_path / "missing.csv")


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("a:spec:x   out of reach, best 3\n\nb   not built\n")
    assert datasheet_results.pending_rows(path) == {"a:spec:x": "out of reach, best 3", "b": "not built"}
