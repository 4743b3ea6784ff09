# ------------------------------------------------------------
# test_gates_spice.py  tests of the gate netlist generator
# ------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gates_spice  # noqa: E402

CELLS = """\
.subckt hd_extracted__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt hd_extracted__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
.subckt hd_extracted__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""

WIRE_LOAD = """\
# fitted
intercept_ff 0.5
slope_ff     2.0
nets         3
"""

INV = {"A": "input", "Y": "output"}
DFF = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}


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


def run(tmp_path, cells, shared=False, wire_load=WIRE_LOAD):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "wire.txt").write_text(wire_load)
    (tmp_path / "net.json").write_text(json.dumps(netlist(cells, shared)))
    counts = gates_spice.convert(str(tmp_path / "net.json"), str(tmp_path / "cells.spice"),
                                 str(tmp_path / "wire.txt"), str(tmp_path / "out.spice"))
    return counts, (tmp_path / "out.spice").read_text()


def test_kit_pin_order_and_supplies(tmp_path):
    cells = {
        "a": {"type": "sky130_fd_sc_hd__dfrtp_1", "port_directions": DFF,
              "connections": {"Q": [10], "D": [99], "CLK": [2], "RESET_B": [3]}},
        "b": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": INV,
              "connections": {"Y": [99], "A": [5]}},
    }
    counts, text = run(tmp_path, cells)
    assert "x1 clk n99 rst_n vss vss vdd vdd cp0 hd_extracted__dfrtp_1" in text
    assert "x2 outp vss vss vdd vdd n99 hd_extracted__inv_1" in text
    assert counts["cells"] == 2 and counts["flip_flops"] == 1 and counts["latches"] == 0
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    words = header.split()
    assert words[2:7] == ["clk", "rst_n", "pd", "outp", "outn"]
    assert words[7] == "cp0" and words[16] == "cp9"
    assert words[30] == "code9" and words[39] == "code0"
    assert words[-3:] == ["valid", "vdd", "vss"]


def test_wire_load_follows_fanout(tmp_path):
    # n99 drives three inputs, so 0.5 + 3 x 2.0 fF; rst_n drives one
    cells = {
        "a": {"type": "sky130_fd_sc_hd__dfrtp_1", "port_directions": DFF,
              "connections": {"Q": [10], "D": [99], "CLK": [99], "RESET_B": [3]}},
        "b": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": INV,
              "connections": {"Y": [99], "A": [5]}},
        "c": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": INV,
              "connections": {"Y": [11], "A": [99]}},
    }
    counts, text = run(tmp_path, cells)
    assert "cw_n99 n99 vss 6.500f" in text
    assert "cw_rst_n rst_n vss 2.500f" in text
    assert "cw_outp outp vss 2.500f" in text
    # an output port is one sink, also where no cell reads it
    assert "cw_cp0 cp0 vss 2.500f" in text
    assert "cw_code0 code0 vss 2.500f" in text
    assert "cw_clk " not in text
    assert counts["wire_loads"] == text.count("\ncw_")


def test_pin_without_direction_fails(tmp_path):
    cells = {"b": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"Y": "output"},
                   "connections": {"Y": [99], "A": [5]}}}
    with pytest.raises(SystemExit, match="no direction"):
        run(tmp_path, cells)


def test_wire_load_table_without_slope_fails(tmp_path):
    with pytest.raises(SystemExit, match="slope_ff"):
        run(tmp_path, {}, wire_load="intercept_ff 0.5\n")


def test_open_pin_gets_its_own_net(tmp_path):
    cells = {"a": {"type": "sky130_fd_sc_hd__conb_1", "port_directions": {"HI": "output", "LO": "output"},
                   "connections": {"HI": [99]}}}
    _, text = run(tmp_path, cells)
    assert "x1 vss vss vdd vdd n99 x1_lo_open hd_extracted__conb_1" in text
    assert "cw_x1_lo_open" not in text


def test_unknown_cell_fails(tmp_path):
    cells = {"a": {"type": "sky130_fd_sc_hd__nand2_1", "port_directions": {},
                   "connections": {"A": [2], "B": [3], "Y": [10]}}}
    with pytest.raises(SystemExit, match="not in"):
        run(tmp_path, cells)


def test_ports_sharing_a_net_fail(tmp_path):
    with pytest.raises(SystemExit, match="share one net"):
        run(tmp_path, {}, shared=True)


def test_truncated_netlist_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "wire.txt").write_text(WIRE_LOAD)
    (tmp_path / "net.json").write_text('{"modules": {"sar_ctrl": {"ports": ')
    with pytest.raises(json.JSONDecodeError):
        gates_spice.convert(str(tmp_path / "net.json"), str(tmp_path / "cells.spice"),
                            str(tmp_path / "wire.txt"), str(tmp_path / "out.spice"))
