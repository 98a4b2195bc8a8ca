import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("stability_cells", ROOT / "tools/stability_cells.py")
cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells)


def committed_devices(name):
    ports, devices = cells.subckt(ROOT / "benches/stability_cells.spice", f"{name}_probe")
    return ports, [line for line in devices if line[0] in "Xx"]


@pytest.mark.parametrize("name", ["okl_max", "okl_min"])
def test_copies_match_the_design(name):
    ports, devices = cells.subckt(cells.CELLS[name], name)
    copy_ports, copy_devices = committed_devices(name)
    assert copy_ports == ports
    assert copy_devices == cells.probed(name, devices)


def test_followers_moved_to_the_sensing_side():
    devices = ["XM3A m3a xa OUT OUT nfet W=1", "XM3B m3b xb OUT OUT nfet W=1", "XM4A OUT g VDD VDD pfet"]
    lines = cells.probed("okl_max", devices)
    assert lines[0].split()[3:5] == ["os", "os"]
    assert lines[1].split()[3:5] == ["os", "os"]
    assert lines[2].split()[1] == "OUT"


def test_follower_not_on_out_fails():
    with pytest.raises(cells.CellError, match="not OUT"):
        cells.probed("okl_max", ["XM3A m3a xa OUTX OUTX nfet", "XM3B m3b xb OUT OUT nfet"])
    with pytest.raises(cells.CellError, match="found 1"):
        cells.probed("okl_max", ["XM3A m3a xa OUT OUT nfet"])


def test_totals_count_each_capacitor_on_both_nets():
    totals = cells.net_totals(CASES / "extracted_caps.spice")
    assert totals["xmax_d3a"] == pytest.approx(2.5)
    assert totals["OUTMAX"] == pytest.approx(13.0)
    assert totals["VSS"] == pytest.approx(14.5)


def test_missing_or_garbled_extraction_fails(tmp_path):
    with pytest.raises(cells.CellError, match="no extracted netlist"):
        cells.net_totals(tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C0 a b 2f-\n")
    with pytest.raises(cells.CellError, match="unreadable"):
        cells.net_totals(garbled)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(cells.CellError, match="no capacitors"):
        cells.net_totals(empty)


def test_net_missing_from_extraction_fails():
    totals = cells.net_totals(CASES / "extracted_caps.spice")
    with pytest.raises(cells.CellError, match="not in the extracted netlist"):
        cells.loads("okl_max", ["XM7A VDD d3a g4a g4a nfet"], totals)
