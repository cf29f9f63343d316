"""Nodesets of the whole tap's benches"""

import re

import pytest

from densetap import nodeset as nodeset_module
from test_benches import nodeset  # noqa: F401, the nodeset fixture is shared


def test_nodesets_hold_the_operating_point(nodeset):
    text = nodeset.read_text()
    values = {name: float(value) for name, value in re.findall(r"^\.nodeset v\(xtap\.(\w+)\)=(\S+)$", text, re.M)}
    print(f"{len(values)} nodesets; dump {values['dump']:.3f} V, tn0 {values['tn0']:.3f} V, tp0 {values['tp0']:.3f} V")
    assert len(values) > 50
    assert values["dump"] == pytest.approx(0.6, abs=0.02)
    assert 0.2 < values["tn0"] < 0.4 and 0.8 < values["tp0"] < 1.0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(nodeset_module.NodesetError, match="no such file"):
        nodeset_module.nodesets(tmp_path / "absent.spice")
    assert nodeset_module.main([str(tmp_path / "absent.spice"), str(tmp_path / "out")]) == 1


def test_netlist_without_the_tap_fails(tmp_path):
    print("a netlist that holds no subcircuit tap makes ngspice fail, and that fails here")
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(nodeset_module.NodesetError):
        nodeset_module.nodesets(netlist)
