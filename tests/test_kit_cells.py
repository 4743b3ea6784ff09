# ------------------------------------------------------------
# test_kit_cells.py  tests of the kit cell extraction reader
# ------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import kit_cells  # noqa: E402

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

EXTRACTED = """\
* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A Y 0.0321f
C1 A VPB 0
C2 Y VNB 0.13f
.ends
"""


def read(tmp_path, extracted=EXTRACTED):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "inv.spice").write_text(extracted)
    pins, devices = kit_cells.kit_cells(str(tmp_path / "kit.spice"))
    cell = "sky130_fd_sc_hd__inv_1"
    return kit_cells.read_extracted(tmp_path / "inv.spice", cell, pins[cell], devices[cell])


def test_body_keeps_devices_and_capacitors(tmp_path):
    body = read(tmp_path)
    assert len(body) == 4
    assert body[0].endswith("w=1 l=0.15") and "ad=0.26" in body[0]
    assert "C0 A Y 0.0321f" in body and "C2 Y VNB 0.13f" in body
    assert not any(line.startswith("C1 ") for line in body)


def test_names_and_sizes():
    assert kit_cells.extracted_name("sky130_fd_sc_hd__dfrtp_1") == "hd_extracted__dfrtp_1"
    with pytest.raises(SystemExit):
        kit_cells.extracted_name("nokit__inv_1")
    words = "X0 a b c d sky130_fd_pr__nfet_01v8 w=650000u l=150000u".split()
    assert kit_cells.device_size(words) == ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)


def test_pins_in_another_order_fail(tmp_path):
    text = EXTRACTED.replace("A VGND VNB VPB VPWR Y", "VGND A VNB VPB VPWR Y")
    with pytest.raises(SystemExit, match="pins"):
        read(tmp_path, text)


def test_device_of_another_size_fails(tmp_path):
    text = EXTRACTED.replace("w=0.65", "w=0.42")
    with pytest.raises(SystemExit, match="devices differ"):
        read(tmp_path, text)


def test_device_without_junctions_fails(tmp_path):
    text = EXTRACTED.replace("ad=0.169 pd=1.82 as=0.169 ps=1.82 ", "")
    with pytest.raises(SystemExit, match="unexpected line"):
        read(tmp_path, text)


def test_cut_off_cell_fails(tmp_path):
    text = EXTRACTED.replace(".ends\n", "")
    with pytest.raises(SystemExit, match="no complete"):
        read(tmp_path, text)
