import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import circuit  # noqa: E402
import op_margins  # noqa: E402

LEAVES = ["nl_bias", "nl_input", "nl_gm", "nl_capbank", "nl_testpath"]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(open(os.path.join(ROOT, "cells", f"{c}.spice")).read() for c in LEAVES))
    return path


def test_every_exemption_names_a_device(netlist):
    every, counted = op_margins.devices(netlist)
    for rx, reason in op_margins.EXEMPT:
        hits = [p for p, _ in every if op_margins.re.search(rx, p)]
        assert hits, f"{rx} ({reason}) names no device"
        assert not set(hits) & set(counted)


def test_a_stale_exemption_fails(netlist, monkeypatch):
    monkeypatch.setattr(op_margins, "EXEMPT", op_margins.EXEMPT + [(r"\.xlad\.xg\w+\.xtr[a-d]\.", "stale")])
    with pytest.raises(circuit.BenchError, match="name no device"):
        op_margins.devices(netlist)


def test_every_counted_device_has_a_block(netlist):
    _, counted = op_margins.devices(netlist)
    assert counted
    for path in counted:
        assert any(op_margins.re.search(rx, path) for rx, _ in op_margins.BLOCK_OF), path
