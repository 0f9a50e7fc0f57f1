"""ZQ bench: replica view, runner result and codes"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import zq_calibration  # noqa: E402
from zss import driver  # noqa: E402

VDD = 0.7
NETLIST = (ROOT / "spice" / "zss_zq.sp").read_text()


def test_resistor_takes_its_tolerance_against_the_corner():
    assert zq_calibration.resistor_ohm({"process": "ss"}) == 404.0
    assert zq_calibration.resistor_ohm({"process": "ff"}) == 396.0
    assert zq_calibration.resistor_ohm({"process": "tt"}) == 400.0
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.resistor_ohm({"process": "sf"})
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.resistor_ohm({})


def test_replica_cells_hold_every_leg_of_each_replica():
    text = zq_calibration.replica_cells(NETLIST)
    for name, (device, resistor, gate, output) in zq_calibration.REPLICAS.items():
        body = text[text.index(".subckt %s " % name):text.index(".ends %s" % name)]
        lines = body.splitlines()
        assert lines[0].split()[2:] == [output] + ["%s%s" % (gate, leg) for leg in zq_calibration.LEG_NAMES] + ["vdd", "vss"]
        assert sum(line.startswith(device) for line in lines) == 11
        assert sum(line.startswith(resistor) for line in lines) == 11


def test_replica_legs_scale_as_the_driver():
    # fins of the pull-up replica's whole legs and the pull-down replica's, at 1/8 of the driver's
    text = zq_calibration.replica_cells(NETLIST)
    fins = {line.split()[0]: int(re.search(r"nfin=(\d+)", line).group(1)) for line in text.splitlines()
            if line.startswith("N")}
    assert fins["Nzup0"] == fins["Nnup0"] == 12
    assert fins["Nndo0"] == 10
    assert fins["Nndof2"] == 5


def test_replica_cells_with_a_missing_leg_fail():
    garbled = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Rndf1 "))
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.replica_cells(garbled)
    rewired = NETLIST.replace("Rzu3 zux3 zq", "Rzu3 zux3 node")
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.replica_cells(rewired)


def gate_levels(text, code):
    """The level of each gate source for a code, from its expression."""
    levels = []
    for line in text.splitlines():
        if not line.startswith("B"):
            continue
        condition, high, low = re.match(r"^B\S+ \S+ 0 V = '(.*) \? (\S+) : (\S+)'$", line).groups()
        python = condition.replace("v(code)", str(code))
        levels.append((high if eval(python, {"floor": math.floor}) else low) != "0")
    return levels


def test_gate_sources_follow_the_code():
    up = zq_calibration.gate_sources("ug", "code", True)
    down = zq_calibration.gate_sources("dg", "code", False)
    assert up.count("R") >= 11 and "100\n" in up
    for code in range(zq_calibration.CODES):
        legs = driver.leg_levels(code)
        assert gate_levels(up, code) == [not on for on in legs]
        assert gate_levels(down, code) == legs


def test_static_gates():
    assert zq_calibration.static_gates(9, True).split() == ["0"] + ["vdd"] * 7 + ["vdd", "vdd", "0"]
    assert zq_calibration.static_gates(9, False).split() == ["vdd"] + ["0"] * 7 + ["0", "0", "vdd"]


def view_table(up_pad, nodes, up_amps, down_amps):
    table = {"v-sweep": np.arange(72, dtype=float), "v(zq)": up_pad, "i(vmup)": -up_amps, "i(vmdown)": -down_amps}
    for down in range(72):
        table["v(node%d)" % down] = nodes[:, down]
    return table


def test_read_view_known_answer():
    codes = np.arange(72)
    up_pad = 0.35 * codes / 40
    nodes = np.add.outer(codes * 0.01, -codes * 0.001)
    amps = np.concatenate(([0.0], VDD / 2 / (3200.0 * 8 / codes[1:])))
    pad, down_node, up_ohm, down_ohm = zq_calibration.read_view(view_table(up_pad, nodes, amps, 2 * amps), VDD)
    assert pad[40] == pytest.approx(350.0)
    assert down_node.shape == (72, 72)
    assert down_node[10][3] == pytest.approx(1e3 * (0.1 - 0.003))
    assert down_node[3][10] == pytest.approx(1e3 * (0.03 - 0.01))
    assert up_ohm[40] == pytest.approx(640.0)
    assert down_ohm[40] == pytest.approx(320.0)
    assert np.isinf(up_ohm[0])


def test_read_view_garbled_fails():
    codes = np.arange(72)
    amps = np.concatenate(([0.0], np.full(71, 1e-4)))
    table = view_table(codes * 0.01, np.zeros((72, 72)), amps, amps)
    short = {key: value[:-1] for key, value in table.items()}
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.read_view(short, VDD)
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.read_view(dict(table, **{"v-sweep": codes[::-1].astype(float)}), VDD)
    swapped = dict(table, **{"i(vmdown)": -table["i(vmdown)"]})
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.read_view(swapped, VDD)


def test_block_values_parse_and_fail_when_missing():
    log = ("v(zqa) = 3.50e-01\nv(xnode.node) = 3.49e-01\nv(xpad.mid) = 3.50e-01\nv(xnode.mid) = 3.501e-01\n"
           "i(vioff) = 2.0e-10\n")
    values = zq_calibration.block_values(log)
    assert values["v(xnode.node)"] == pytest.approx(0.349)
    assert values["i(vioff)"] == pytest.approx(2e-10)
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.block_values(log.replace("v(xpad.mid)", "v(other)"))


def result_file(tmp_path, **changes):
    result = {"up": 44, "down": 41, "trim": -5, "fail": 0, "clocks": 900}
    result.update(changes)
    path = tmp_path / "result.json"
    path.write_text(json.dumps({"zq": result}))
    return path


def test_read_result(tmp_path):
    assert zq_calibration.read_result(result_file(tmp_path)) == {"up": 44, "down": 41, "trim": -5, "fail": 0, "clocks": 900}
    assert zq_calibration.read_result(result_file(tmp_path, fail=True))["fail"] == 1


def test_read_result_garbled_fails(tmp_path):
    for changes in ({"up": 72}, {"down": -1}, {"trim": 64}, {"up": 4.5}, {"down": True}, {"fail": 2},
                    {"clocks": 0}, {"trim": "3"}):
        with pytest.raises(zq_calibration.ZqError):
            zq_calibration.read_result(result_file(tmp_path, **changes))
    path = tmp_path / "partial.json"
    path.write_text(json.dumps({"zq": {"up": 3}}))
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.read_result(path)
    path.write_text("not json")
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.read_result(path)
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.read_result(tmp_path / "missing.json")


def test_write_view_fields(tmp_path):
    path = tmp_path / "view.json"
    up_pad = np.linspace(0, 500, 72)
    view = zq_calibration.write_view(path, {"name": "tt"}, 400.0, 350.1, up_pad, np.zeros((72, 72)), 4.5, np.arange(64.0),
                         -np.arange(64.0))
    read = json.loads(path.read_text())
    assert read == view
    assert read["generator"] == "benches/zq_calibration.py at tt" and read["corner"] == "tt"
    fields = read["zq"]
    assert len(fields["up_pad_mv"]) == 72 and len(fields["down_node_mv"]) == 72
    assert all(len(row) == 72 for row in fields["down_node_mv"])
    assert len(fields["trim_mv"]) == 64 and len(fields["trim_neg_mv"]) == 64
    assert fields["trim_neg_mv"][63] == -63.0
    assert fields["noise_mv"] == 3.0 and fields["mid_mv"] == 350.1 and fields["resistor_ohm"] == 400.0


def runner(tmp_path, body):
    path = tmp_path / "runner.py"
    path.write_text("import argparse, json, sys\nparser = argparse.ArgumentParser()\n"
                    "for name in ('--view', '--out', '--seed', '--build'):\n    parser.add_argument(name)\n"
                    "arguments = parser.parse_args()\n" + body)
    return path


def test_run_logic_reads_the_runner_result(tmp_path):
    body = "json.dump({'zq': {'up': 40, 'down': 38, 'trim': 7, 'fail': 0, 'clocks': 500}}, open(arguments.out, 'w'))\n"
    result = zq_calibration.run_logic(tmp_path / "view.json", tmp_path, runner(tmp_path, body))
    assert (result["up"], result["down"], result["trim"]) == (40, 38, 7)


def test_missing_or_failing_runner_fails(tmp_path):
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.run_logic(tmp_path / "view.json", tmp_path, tmp_path / "absent.py")
    body = "json.dump({'zq': {'up': 40, 'down': 38, 'trim': 7, 'fail': 0, 'clocks': 5}}, open(arguments.out, 'w'))\n"
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.run_logic(tmp_path / "view.json", tmp_path, runner(tmp_path, body + "sys.exit(1)\n"))
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.run_logic(tmp_path / "view.json", tmp_path, runner(tmp_path, "pass\n"))


def test_zq_codes_raises_on_a_flagged_failure(monkeypatch, tmp_path):
    outcome = {"up": 71, "down": 30, "trim": 0, "fail": 1, "clocks": 800}
    monkeypatch.setattr(zq_calibration, "calibrate", lambda conditions, folder: (dict(outcome), {}))
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.zq_codes({}, tmp_path)
    outcome["fail"] = 0
    assert zq_calibration.zq_codes({}, tmp_path) == {"up": 71, "down": 30}


def test_comparator_cell_has_its_own_name_and_a_draw_on_every_device():
    text = (ROOT / "spice" / "zss_slicer.sp").read_text()
    cell = zq_calibration.comparator_cell(text)
    assert cell.startswith(".subckt zss_slicer_zq ")
    devices = [line for line in cell.splitlines() if line.startswith("N")]
    assert devices and all("delvtrand=" in line for line in devices)
    shifts = np.array([float(line.split("delvtrand=")[1]) for line in devices])
    assert 0.008 < np.std(shifts) < 0.025
    assert zq_calibration.comparator_cell(text) == cell


def test_comparator_cell_takes_one_of_identical_copies():
    text = (ROOT / "spice" / "zss_slicer.sp").read_text()
    assert zq_calibration.comparator_cell(text + "\n" + NETLIST + "\n" + text) == zq_calibration.comparator_cell(text)
    with pytest.raises(zq_calibration.ZqError):
        zq_calibration.comparator_cell(text + "\n" + text.replace("nfin=20", "nfin=21"))
    with pytest.raises(Exception):
        zq_calibration.comparator_cell(NETLIST)
