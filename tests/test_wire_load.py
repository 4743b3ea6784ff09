# ------------------------------------------------------------
# test_wire_load.py  tests of the wire load fit
# ------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wire_load  # noqa: E402

SPEF = """\
*SPEF "ieee 1481-1999"
*C_UNIT 1 PF

*NAME_MAP
*1 net_a
*2 net_b
*3 code[0]

*D_NET *1 0.003
*CONN
*I *10:X O *D sky130_fd_sc_hd__buf_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*END

*D_NET *2 0.007
*CONN
*I *12:Y O *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:A I *D sky130_fd_sc_hd__inv_1
*I *15:A I *D sky130_fd_sc_hd__inv_1
*END

*D_NET *3 0.005
*CONN
*P *3 O
*I *16:Q O *D sky130_fd_sc_hd__dfrtp_1
*I *17:A I *D sky130_fd_sc_hd__inv_1
*END
"""


def test_nets_fanout_and_femtofarads(tmp_path):
    (tmp_path / "a.spef").write_text(SPEF)
    nets = wire_load.read_spef(tmp_path / "a.spef")
    assert nets == [("net_a", 1, pytest.approx(3.0)), ("net_b", 3, pytest.approx(7.0)),
                    ("code[0]", 2, pytest.approx(5.0))]


def test_fit_known_line():
    intercept, slope = wire_load.fit([("a", 1, 3.0), ("b", 3, 7.0), ("c", 2, 5.0)])
    assert intercept == pytest.approx(1.0) and slope == pytest.approx(2.0)


def test_one_fanout_cannot_be_fitted():
    with pytest.raises(SystemExit, match="one fanout"):
        wire_load.fit([("a", 2, 3.0), ("b", 2, 7.0)])


def test_unit_in_femtofarads(tmp_path):
    (tmp_path / "a.spef").write_text(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    nets = wire_load.read_spef(tmp_path / "a.spef")
    assert nets[0][2] == pytest.approx(0.003)


def test_missing_unit_fails(tmp_path):
    (tmp_path / "a.spef").write_text(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(SystemExit, match="C_UNIT"):
        wire_load.read_spef(tmp_path / "a.spef")


def test_cut_off_net_fails(tmp_path):
    (tmp_path / "a.spef").write_text(SPEF.rsplit("*END", 1)[0])
    with pytest.raises(SystemExit, match="no \\*END"):
        wire_load.read_spef(tmp_path / "a.spef")


def test_table_round_trip_and_garbled_line(tmp_path):
    path = tmp_path / "wire.txt"
    wire_load.write_table(path, [("a", 1, 3.0), ("b", 3, 7.0)], 1.0, 2.0, "a test")
    assert wire_load.read_table(path) == (1.0, 2.0)
    path.write_text(path.read_text() + "slope_ff 2.0 3.0\n")
    with pytest.raises(SystemExit, match="unread line"):
        wire_load.read_table(path)
