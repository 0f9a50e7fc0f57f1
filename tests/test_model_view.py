"""Model view file"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.view import ViewError, read_view, write_view  # noqa: E402


def fields():
    codes = np.arange(256)
    trims = np.arange(64)
    return {
        "generator": "unit test", "corner": "ss_0c", "ui_ps": 125.0,
        "strobe_rise_ps": 398.0 + 1.9 * codes, "strobe_fall_ps": 400.0 + 1.9 * codes,
        "dq_ps": 21.5, "read_eye_ps": [4.0, 118.0], "read_eye_1e15_ps": [9.5, 112.5],
        "trim_mv": 1.7 * trims, "trim_neg_mv": -1.6 * trims,
        "offset_mv": {"rise": 4.2, "fall": -7.0}, "noise_mv": 3.0,
    }


def test_view_round_trip(tmp_path):
    print("write and read back a view")
    path = tmp_path / "view.json"
    write_view(path, **fields())
    view = read_view(path)
    assert view["strobe_fall_ps"][255] == pytest.approx(400.0 + 1.9 * 255)
    assert view["offset_mv"] == {"rise": 4.2, "fall": -7.0}
    assert view["read_eye_1e15_ps"] == [9.5, 112.5]


@pytest.mark.parametrize("change", ["missing", "unknown", "short", "nan", "order", "noise", "offset", "text"])
def test_garbled_view_fails(tmp_path, change):
    print("view with %s field" % change)
    good = fields()
    data = {name: value.tolist() if hasattr(value, "tolist") else value for name, value in good.items()}
    if change == "missing":
        del data["dq_ps"]
    elif change == "unknown":
        data["dq_skew_ps"] = 1.0
    elif change == "short":
        data["strobe_rise_ps"] = data["strobe_rise_ps"][:255]
    elif change == "nan":
        data["trim_mv"][5] = float("nan")
    elif change == "order":
        data["read_eye_ps"] = [118.0, 4.0]
    elif change == "noise":
        data["noise_mv"] = "3 mV"
    elif change == "offset":
        data["offset_mv"] = {"rise": 4.2}
    path = tmp_path / "view.json"
    text = json.dumps(data)
    if change == "text":
        text = text[:len(text) // 2]
    path.write_text(text)
    with pytest.raises(ViewError):
        read_view(path)
    if change != "text":
        with pytest.raises(ViewError):
            write_view(tmp_path / "again.json", **data)


def test_missing_view_file_fails(tmp_path):
    with pytest.raises(ViewError):
        read_view(tmp_path / "none.json")
