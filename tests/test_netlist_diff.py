import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import netlist_diff  # noqa: E402

BEFORE = """** sch_path: a.sch
.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM2 OUT OUT VDD VDD sg13_lv_pmos w=8u l=1u ng=1 m=1
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return netlist_diff.read(path)


def test_reordered_devices_are_the_same(tmp_path):
    lines = BEFORE.splitlines()
    after = "\n".join([lines[0], lines[1], lines[3], lines[2], lines[4]]).replace("w=4u l=1u", "l=1u w=4u")
    assert netlist_diff.differences(write(tmp_path, "a", BEFORE), write(tmp_path, "b", after)) == []


def test_moved_connection_is_found(tmp_path):
    after = BEFORE.replace("XM1 OUT IN VSS", "XM1 OUT IN OUT")
    assert netlist_diff.differences(write(tmp_path, "a", BEFORE), write(tmp_path, "b", after)) == [
        "XM1: OUT IN VSS VSS sg13_lv_nmos l=1u m=1 ng=1 w=4u became OUT IN OUT VSS sg13_lv_nmos l=1u m=1 ng=1 w=4u"]


def test_changed_size_and_lost_device_are_found(tmp_path):
    after = BEFORE.replace("w=8u", "w=4u").replace("XM1 OUT IN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1\n", "")
    found = netlist_diff.differences(write(tmp_path, "a", BEFORE), write(tmp_path, "b", after))
    assert len(found) == 2 and found[0] == "XM1 is gone" and found[1].startswith("XM2:")


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises((SystemExit, FileNotFoundError)):
        netlist_diff.read(tmp_path / "none.spice")
    with pytest.raises(SystemExit):
        write(tmp_path, "g", "this is not a netlist\n")
