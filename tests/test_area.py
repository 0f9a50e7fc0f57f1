"""Transistor, fin and area counts of the blocks"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("area", Path(__file__).resolve().parent.parent / "doc" / "area.py")
area = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(area)

BLOCK = """* two stages
.subckt other a y vdd vss
Nother y a vss vss nmos_lvt l=20n nfin=50
.ends other
.subckt small a y vdd vss
* first stage
Np1 m a vdd vdd pmos_lvt l=20n nfin=4
Nn1 m a vss vss nmos_lvt l=20n
+ nfin=2
Np2 y m vdd vdd pmos_slvt l=20n nfin=7
Nn2 y m vss vss nmos_slvt l=20n nfin=1
Rs a b {240*rscale}
Cbank y vss {2.5f*cscale}
Cm m vss {0.15f*wirex*cscale}
Cy y vss {0.15f*wirex*cscale}
.ends small
"""


def test_counts_of_a_known_subcircuit():
    parts = area.subcircuit(BLOCK, "small")
    figures = area.summary(parts)
    print("small: %d transistors, %d fins" % (figures["transistors"], figures["fins"]))
    assert figures["transistors"] == 4
    assert figures["fins"] == 14
    assert figures["resistors"] == 1 and figures["ohms"] == pytest.approx(240)
    assert figures["capacitors"] == 1 and figures["farads"] == pytest.approx(2.5e-15)
    assert figures["wire_loads"] == 2


def test_device_rule_on_the_grid():
    # fingers of 3 fins, one more gate pitch each, 54 nm by 135 nm a pitch
    pitch = 54 * 135
    assert area.device_area_nm2(1) == 2 * pitch
    assert area.device_area_nm2(3) == 2 * pitch
    assert area.device_area_nm2(4) == 3 * pitch
    assert area.device_area_nm2(100) == 35 * pitch
    parts = area.subcircuit(BLOCK, "small")
    assert area.summary(parts)["device_um2"] == pytest.approx((3 + 2 + 4 + 2) * pitch * 1e-6)


def test_shared_blocks_count_a_ninth_per_bit():
    blocks = {name: {"fins": 9.0} for name in area.BLOCKS}
    # ser4 and drv: 1 + 2/9, dqsrx, zq and dcdet 1/9, slicer 2 + 2/9, des2 2, the rest 1
    assert area.per_bit(blocks)["fins"] == pytest.approx(9 * (1 + 2 / 9) * 2 + 3 + 9 * (2 + 2 / 9) + 9 * 2 + 9 * 3)
    assert area.per_byte(blocks)["fins"] == pytest.approx(9 * (9 * 9 + 2 + 2 + 1 + 2 + 1 + 1))


def test_missing_fin_count_fails():
    with pytest.raises(area.AreaError, match="nfin"):
        area.subcircuit(".subckt bad a vss\nNn a a vss vss nmos_lvt l=20n\n.ends bad\n", "bad")


def test_missing_subcircuit_fails():
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.subcircuit(BLOCK, "absent")


def test_unknown_parameter_fails():
    with pytest.raises(area.AreaError):
        area.subcircuit(".subckt odd a vss\nR1 a vss {1k*trim}\n.ends odd\n", "odd")


def test_garbled_stat_report_fails():
    with pytest.raises(area.AreaError):
        area.stat_figures('{"modules": {"\\\\zss_byte": {"num_cells": 0, "area": 0}}}')
    with pytest.raises(area.AreaError):
        area.stat_figures("not json")
    assert area.stat_figures('{"modules": {"\\\\zss_byte": {"num_cells": 12, "area": 3.5}}}')[:2] == (12, 3.5)


STAT_KEPT = {"modules": {
    "\\zss_byte": {"num_cells": 5, "num_cells_by_type": {"INVx1_ASAP7_75t_R": 2, "DFFHQNx1_ASAP7_75t_R": 1,
                                                         "zss_lane$zss_byte.lane[0]": 2, "zss_prbs7$zss_byte.gen": 1}},
    "\\zss_lane$zss_byte.lane[0]": {"num_cells": 4, "num_cells_by_type": {"NAND2x1_ASAP7_75t_R": 3,
                                                                          "DFFASRHQNx1_ASAP7_75t_R": 2,
                                                                          "zss_prbs7$zss_byte.lane[0].check": 1}},
    "\\zss_prbs7$zss_byte.lane[0].check": {"num_cells": 7, "num_cells_by_type": {"XOR2x2_ASAP7_75t_R": 6,
                                                                                 "DFFHQNx1_ASAP7_75t_R": 1}},
    "\\zss_prbs7$zss_byte.gen": {"num_cells": 10, "num_cells_by_type": {"XOR2x2_ASAP7_75t_R": 3,
                                                                        "DFFHQNx1_ASAP7_75t_R": 7}},
}}


def test_parts_of_a_kept_hierarchy():
    import json
    parts = area.part_figures(json.dumps(STAT_KEPT))
    print("parts: %s" % parts)
    # two lanes of 5 own cells (2 flops) each, each with its checker of 7 cells (1 flop) counted in
    assert parts["zss_lane"] == [2, 2 * (5 + 7), 2 * (2 + 1)]
    assert parts["zss_byte"] == [1, 3, 1]
    assert parts["zss_prbs7"] == [1, 10, 7]
    assert parts["total"] == [1, 3 + 24 + 10, 1 + 6 + 7]


def test_parts_without_the_top_or_counts_fail():
    import json
    with pytest.raises(area.AreaError):
        area.part_figures("not json")
    with pytest.raises(area.AreaError, match="zss_byte"):
        area.part_figures(json.dumps({"modules": {"\\other": {"num_cells_by_type": {}}}}))
    with pytest.raises(area.AreaError):
        area.part_figures(json.dumps({"modules": {"\\zss_byte": {"num_cells": 3}}}))
