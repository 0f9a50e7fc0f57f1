"""Rows kept by channel length"""

import io

import pytest

from zss import lengths

LIMITS = '''
[[corner]]
name = "tt"
params = {chanmm = 4}

[[spec]]
name = "eye"
figure = "lane.eye"

[[spec]]
name = "eye_6mm"
figure = "lane.eye"
at = {chanmm = 6}
'''

CONFIG = '''
include = "signoff/limits.toml"

[[spec]]
name = "both"
figure = "lane.eye"
at = {chanmm = [4, 6]}
'''

OUTPUT = ["lane tt chanmm=4.0: eye=1",
          "row eye_6mm, met: 1 at tt chanmm=4.0",
          "row eye, met: 1 at tt chanmm=4.0",
          "row both, met: 1 at tt chanmm=4.0",
          "row other, met: 1 at tt"]


@pytest.fixture
def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    path = tmp_path / "signoff" / "config.toml"
    path.write_text(CONFIG)
    return path


def test_lengths_from_rows_and_corner(config):
    print("a row without chanmm takes the corner's, a list keeps each length")
    assert lengths.row_lengths(config, "tt") == {"eye": {4.0}, "eye_6mm": {6.0}, "both": {4.0, 6.0}}


def test_rows_of_the_other_length_dropped(config):
    print("at 4 mm the 6 mm row goes, at 6 mm the 4 mm row goes, in either order of the lines")
    table = lengths.row_lengths(config, "tt")
    for lines in (OUTPUT, OUTPUT[::-1]):
        kept, dropped = lengths.keep_length(lines, table, 4)
        assert dropped == ["eye_6mm"] and len(kept) == 4
        kept, dropped = lengths.keep_length(lines, table, 6)
        assert dropped == ["eye"] and "row eye_6mm, met: 1 at tt chanmm=4.0" in kept


def test_main_prints_what_it_left_out(config, monkeypatch, capsys):
    monkeypatch.setattr("sys.stdin", io.StringIO("\n".join(OUTPUT)))
    assert lengths.main(["lengths.py", str(config), "tt", "4"]) == 0
    out = capsys.readouterr().out
    assert "row eye_6mm" not in out and out.endswith("left out here: eye_6mm\n")


def test_unknown_corner_and_garbled_config_fail(config, monkeypatch):
    print("a corner without chanmm, a garbled file and a bad length are refused")
    monkeypatch.setattr("sys.stdin", io.StringIO(""))
    assert lengths.main(["lengths.py", str(config), "missing", "4"]) == 2
    config.write_text("include = [")
    assert lengths.main(["lengths.py", str(config), "tt", "4"]) == 2
    assert lengths.main(["lengths.py", str(config), "tt"]) == 2
