"""Tests of the inputs of the training runner and the logic bench."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import logic_bench  # noqa: E402
import train_on_model  # noqa: E402
from analog import ViewError, synthetic_view  # noqa: E402
from training import MATCHED_SKEWS_PS, OTHER_SKEWS_UI, lane_skews  # noqa: E402


def test_sweep_covers_one_ui_in_equal_steps():
    view = synthetic_view("ff_0c")
    skews = train_on_model.skews(view, 0.0, 8)
    assert len(skews) == 8
    steps = [b - a for a, b in zip(skews, skews[1:])]
    assert steps == pytest.approx([125.0 / 8] * 7)
    assert skews[0] == pytest.approx(-125.0 / 2 + 125.0 / 16)
    assert sum(skews) == pytest.approx(0.0)
    assert train_on_model.skews(view, -12.5, None) == [-12.5]
    with pytest.raises(ValueError):
        train_on_model.skews(view, 0.0, 1)


def test_other_lanes_get_fixed_different_skews():
    view = synthetic_view("tt")
    skews = lane_skews(view, 30.0)
    assert skews[0] == 30.0 and len(skews) == 9
    assert len(set(OTHER_SKEWS_UI)) == 8
    assert all(abs(skew) <= 0.25 * 125.0 for skew in skews[1:])


def test_matched_lanes_lie_within_4_ps_of_one_skew():
    view = synthetic_view("tt")
    skews = lane_skews(view, -40.0, matched=True)
    assert skews[0] == -40.0 and len(skews) == 9
    assert len(set(skews)) == 9
    assert max(skews) - min(skews) == pytest.approx(4.0)
    assert sum(skews) / 9 == pytest.approx(-40.0)
    assert len(MATCHED_SKEWS_PS) == 8


def test_bench_views_are_named_and_validated(tmp_path):
    good = tmp_path / "view_ss_0c.json"
    good.write_text(json.dumps(synthetic_view("ss_0c")))
    assert logic_bench.views([str(good)]) == {"ss_0c": str(good.resolve())}
    wrong_name = tmp_path / "ss_0c.json"
    wrong_name.write_text(good.read_text())
    with pytest.raises(logic_bench.BenchError):
        logic_bench.views([str(wrong_name)])
    other_corner = tmp_path / "view_tt.json"
    other_corner.write_text(good.read_text())
    with pytest.raises(logic_bench.BenchError):
        logic_bench.views([str(other_corner)])
    garbled = tmp_path / "view_ff_0c.json"
    garbled.write_text(good.read_text().replace("strobe_fall_ps", "strobe_fal_ps"))
    with pytest.raises(ViewError):
        logic_bench.views([str(garbled)])
    with pytest.raises(ViewError):
        logic_bench.views([str(tmp_path / "view_tt_missing.json")])


def test_runner_fails_to_run_on_a_bad_view(tmp_path, capsys):
    bad = tmp_path / "view.json"
    bad.write_text("{}")
    assert train_on_model.main(["--view", str(bad), "--out", str(tmp_path / "out.json")]) == 1
    assert "failed to run" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_reset_test_counts_an_output_that_reset_leaves_unknown(tmp_path):
    files = []
    for path in logic_bench.sources() + [logic_bench.TB / "zss_reset_test.sv"]:
        copy = tmp_path / path.name
        text = path.read_text()
        if path.name == "zss_byte.sv":
            planted = text.replace("      mem_rd              <= 1'b0;\n", "", 1)
            assert planted != text
            text = planted
        copy.write_text(text)
        files.append(copy)
    assert logic_bench.reset_test(tmp_path, files) > 0
    assert logic_bench.reset_test(tmp_path) == 0
