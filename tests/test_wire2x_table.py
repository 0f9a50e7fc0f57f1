"""Wire-load table of the datasheet"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("wire2x", Path(__file__).resolve().parent.parent / "doc" / "wire2x.py")
wire2x = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wire2x)

HEIGHT = {("ss_0c", 1): 550.0, ("ss_0c", 2): 538.0, ("ss_105c", 1): 530.0, ("ss_105c", 2): 533.0}


def write_runs(folder, changes=None, status=None):
    """A run tree as make wire2x leaves it, every figure 1.0 but the eye height."""
    changes = changes or {}
    status = status or {}
    for bench in wire2x.BENCHES:
        for corner in wire2x.CORNERS:
            for wirex in wire2x.WIREX:
                stem = folder / bench / ("%s-x%d" % (corner, wirex))
                log = stem / "spec" / bench / ("%s_wirex_%d.0" % (corner, wirex)) / "command.log"
                log.parent.mkdir(parents=True)
                figures = {name: 1.0 for _, _, run_bench, name, _ in wire2x.ROWS if run_bench == bench}
                figures["cpu_s"] = 100.0 * wirex
                if bench == "lane":
                    figures["write_eye_height_mv"] = HEIGHT[corner, wirex]
                lines = ["%s at %s" % (bench, corner)] + ["%s = %.6g" % item for item in figures.items()]
                for line in changes.get((bench, corner, wirex), []):
                    lines = [item for item in lines if not item.startswith(line.split(" =")[0] + " =")]
                    if " = " in line:
                        lines.append(line)
                log.write_text("\n".join(lines) + "\n")
                code = status.get((bench, corner, wirex), 0)
                stem.with_suffix(".status").write_text("%d 2026-01-01T00:00Z 2026-01-01T00:10Z\n" % code)
                stem.with_suffix(".sources").write_text("0123abcd  spice/zss_dly.sp\n")
                stem.with_suffix(".log").write_text(
                    "%s %s wirex=%d.0: the command of bench %s exited with %d: %s failed: no edge; see %s\n"
                    % (bench, corner, wirex, bench, code, bench, log) if code else "row %s, met\n" % bench)


def height_row(folder):
    rows = wire2x.table_rows(wire2x.read_runs(folder))
    return next(row for row in rows if row[0].startswith("Write eye height"))


def test_known_runs_give_the_row(tmp_path):
    write_runs(tmp_path)
    print("checking the eye-height row at both corners")
    assert height_row(tmp_path)[1:] == ["schematic", "550.0", "538.0", "-12.0", "530.0", "533.0", "+3.0"]


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, changes={("lane", "ss_105c", 2): ["write_eye_height_mv"]})
    with pytest.raises(wire2x.TableError, match="write_eye_height_mv"):
        height_row(tmp_path)


@pytest.mark.parametrize("garbled", ["write_eye_height_mv = nan", "write_eye_height_mv = 5x3"])
def test_garbled_figure_fails(tmp_path, garbled):
    write_runs(tmp_path, changes={("lane", "ss_0c", 1): [garbled]})
    with pytest.raises(wire2x.TableError, match="not a number"):
        height_row(tmp_path)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "offset" / "ss_0c-x2.status").unlink()
    with pytest.raises(wire2x.TableError, match="run missing"):
        wire2x.read_runs(tmp_path)


def test_silent_run_with_exit_zero_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "lane" / "ss_0c-x1" / "spec" / "lane" / "ss_0c_wirex_1.0" / "command.log").unlink()
    with pytest.raises(wire2x.TableError, match="run missing"):
        wire2x.read_runs(tmp_path)


def test_failed_run_is_shown_as_failed(tmp_path):
    write_runs(tmp_path, changes={("lane", "ss_0c", 2): ["write_eye_height_mv"]}, status={("lane", "ss_0c", 2): 1})
    assert height_row(tmp_path)[2:] == ["550.0", wire2x.FAILED, wire2x.FAILED, "530.0", "533.0", "+3.0"]
    text = wire2x.render(wire2x.read_runs(tmp_path))
    assert "- ``lane`` at ss_0c, 2× (lane failed: no edge)" in text


def test_unmet_row_is_named():
    text = ("row write_eye_width, not met: 0.5 UI (at least 0.6)\nrow energy_per_bit, met on the schematic: 0.2\n"
            "row sampler_offset_sigma, measured on the schematic: 25 mV (no limit)\n")
    assert wire2x.failure(text) == "row write_eye_width not met"


def test_pair_from_different_sources_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "delayline" / "ss_105c-x2.sources").write_text("4567ef01  spice/zss_dly.sp\n")
    runs = wire2x.read_runs(tmp_path)
    with pytest.raises(wire2x.TableError, match="different sources"):
        wire2x.check_pairs(runs)


def test_pair_with_a_silent_failed_run_is_not_compared(tmp_path):
    names = [name for _, _, bench, name, _ in wire2x.ROWS if bench == "latency"]
    write_runs(tmp_path, changes={("latency", "ss_0c", 2): names}, status={("latency", "ss_0c", 2): 1})
    (tmp_path / "latency" / "ss_0c-x2.sources").write_text("4567ef01  spice/zss_dly.sp\n")
    wire2x.check_pairs(wire2x.read_runs(tmp_path))


def test_edit_of_another_bench_keeps_the_pair(tmp_path):
    write_runs(tmp_path)
    for wirex, digest in ((1, "89ab"), (2, "cdef")):
        (tmp_path / "delayline" / ("ss_0c-x%d.sources" % wirex)).write_text(
            "0123abcd  spice/zss_dly.sp\n%s  benches/channel.py\n" % digest)
    wire2x.check_pairs(wire2x.read_runs(tmp_path))
    (tmp_path / "delayline" / "ss_0c-x2.sources").write_text("0123abcd  spice/zss_dly.sp\n89ab  benches/channel.py\n"
                                                            "4567  benches/delayline.py\n")
    with pytest.raises(wire2x.TableError, match="benches/delayline.py"):
        wire2x.check_pairs(wire2x.read_runs(tmp_path))


def test_logic_edit_keeps_only_the_delay_line_pair(tmp_path):
    write_runs(tmp_path)
    for bench in ("delayline", "offset"):
        (tmp_path / bench / "ss_0c-x2.sources").write_text("0123abcd  spice/zss_dly.sp\n4567  rtl/zss_train.sv\n")
    with pytest.raises(wire2x.TableError, match="offset at ss_0c"):
        wire2x.check_pairs(wire2x.read_runs(tmp_path))
    (tmp_path / "offset" / "ss_0c-x2.sources").write_text("0123abcd  spice/zss_dly.sp\n")
    wire2x.check_pairs(wire2x.read_runs(tmp_path))


def test_lane_depends_on_its_helpers():
    assert {"lane", "blocks", "lanedecks"} <= wire2x.bench_modules("lane")
    assert "offset" not in wire2x.bench_modules("lane")


def test_disagreeing_repeat_fails():
    with pytest.raises(wire2x.TableError, match="twice"):
        wire2x.read_figures("range_ui = 1.8\nrange_ui = 1.9\n")


def test_written_file_names_its_generator(tmp_path):
    write_runs(tmp_path / "runs")
    output = tmp_path / "wire2x.rst"
    assert wire2x.main(["wire2x.py", str(tmp_path / "runs"), str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by doc/wire2x.py from the runs of make wire2x")
    assert "2026-01-01T00:00Z to 2026-01-01T00:10Z" in text
    assert "     - 200\n" in text
