# ------------------------------------------------------------
# test_gates_spice.py  tests of the gate netlist generator
# ------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gates_spice  # noqa: E402

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(cells, shared=False):
    ports = {name: {"direction": "input", "bits": [2 + index]}
             for index, name in enumerate(["clk", "rst_n", "pd", "outp", "outn"])}
    bit = 10
    for name, width in (("cp", 10), ("cn", 10), ("sample", 1), ("clkc", 1),
                        ("vcm_en", 1), ("code", 10), ("valid", 1)):
        ports[name] = {"direction": "output", "bits": list(range(bit, bit + width))}
        bit += width
    if shared:
        ports["valid"]["bits"] = [10]
    return {"modules": {"sar_ctrl": {"ports": ports, "cells": cells, "netnames": {}}}}


def run(tmp_path, cells, shared=False):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "net.json").write_text(json.dumps(netlist(cells, shared)))
    counts = gates_spice.convert(str(tmp_path / "net.json"), str(tmp_path / "kit.spice"),
                                 str(tmp_path / "out.spice"))
    return counts, (tmp_path / "out.spice").read_text()


def test_kit_pin_order_and_supplies(tmp_path):
    cells = {
        "a": {"type": "sky130_fd_sc_hd__dfrtp_1",
              "connections": {"Q": [10], "D": [99], "CLK": [2], "RESET_B": [3]}},
        "b": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [99], "A": [5]}},
    }
    counts, text = run(tmp_path, cells)
    assert "x1 clk n99 rst_n vss vss vdd vdd cp0 sky130_fd_sc_hd__dfrtp_1" in text
    assert "x2 outp vss vss vdd vdd n99 sky130_fd_sc_hd__inv_1" in text
    assert counts == {"cells": 2, "flip_flops": 1, "latches": 0}
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    words = header.split()
    assert words[2:7] == ["clk", "rst_n", "pd", "outp", "outn"]
    assert words[7] == "cp0" and words[16] == "cp9"
    assert words[30] == "code9" and words[39] == "code0"
    assert words[-3:] == ["valid", "vdd", "vss"]


def test_open_pin_gets_its_own_net(tmp_path):
    cells = {"a": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [99]}}}
    _, text = run(tmp_path, cells)
    assert "x1 vss vss vdd vdd n99 x1_lo_open sky130_fd_sc_hd__conb_1" in text


def test_unknown_cell_fails(tmp_path):
    cells = {"a": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [10]}}}
    with pytest.raises(SystemExit, match="not in"):
        run(tmp_path, cells)


def test_ports_sharing_a_net_fail(tmp_path):
    with pytest.raises(SystemExit, match="share one net"):
        run(tmp_path, {}, shared=True)


def test_truncated_netlist_fails(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "net.json").write_text('{"modules": {"sar_ctrl": {"ports": ')
    with pytest.raises(json.JSONDecodeError):
        gates_spice.convert(str(tmp_path / "net.json"), str(tmp_path / "kit.spice"),
                            str(tmp_path / "out.spice"))
