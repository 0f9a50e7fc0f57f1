"""Kit cells copied at run time"""

import pytest

from zss import kitcells


def test_flop_has_every_device_renamed_with_its_fins():
    text = kitcells.cell_text(kitcells.FLOP)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 24
    assert "NM24 QN SH VSS VSS nmos_rvt l=20n nfin=3" in devices
    assert "NM3 pu1 D VDD VDD pmos_rvt l=20n nfin=3" in devices
    assert not any(line.startswith("MM") for line in text.splitlines())
    assert text.splitlines()[0] == ".subckt DFFHQNx1_ASAP7_75t_R CLK D QN VDD VSS"


def test_copy_goes_into_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    line = kitcells.include()
    assert line == ".include %s\n" % (tmp_path / "kit_cells.sp")
    assert kitcells.include() == line
    assert (tmp_path / "kit_cells.sp").read_text().count(".ends") == 1


def test_missing_kit_cell_or_folder_fails(tmp_path, monkeypatch):
    with pytest.raises(kitcells.KitError):
        kitcells.cell_text("nokit_DFF")
    with pytest.raises(kitcells.KitError):
        kitcells.cell_text(kitcells.FLOP, tmp_path / "nokit.cdl")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(kitcells.KitError):
        kitcells.include()


def test_garbled_cell_fails(tmp_path):
    netlist = tmp_path / "cells.cdl"
    netlist.write_text(".SUBCKT ONE A Y VDD VSS\nMM1 Y A VSS VSS nmos_rvt w=27n l=20n\n.ENDS\n"
                       ".SUBCKT TWO A Y VDD VSS\nR1 A Y 100\n.ENDS\n"
                       ".SUBCKT OPEN A Y VDD VSS\nMM1 Y A VSS VSS nmos_rvt w=27n l=20n nfin=1\n")
    for name in ("ONE", "TWO", "OPEN"):
        with pytest.raises(kitcells.KitError):
            kitcells.cell_text(name, netlist)
