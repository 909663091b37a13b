# ==============================================================================
# test_netlists.py    Receive-die copy and wire loads
# ==============================================================================

import pytest

import netlists
import wireload

CELL = """.subckt inv a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=4
NM2 y a vss vss nmos_lvt l=20n nfin=2
R1 y a {100k*res_tx}
C1 y vss {2f*cap_tx}
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends pair
"""


def test_receive_copy_renames_subcircuits_and_models():
    copy = netlists.receive_copy(CELL)
    assert ".subckt inv_rx a y vdd vss" in copy
    assert "X1 a m vdd vss inv_rx" in copy
    assert ".ends pair_rx" in copy
    assert "pmos_rvt_rx" in copy and "nmos_lvt_rx" in copy
    assert "nmos_lvt " not in copy


def test_receive_copy_moves_temperature_and_passives():
    copy = netlists.receive_copy(CELL)
    devices = [line for line in copy.split("\n") if line.startswith("N")]
    assert len(devices) == 2 and all(line.endswith("dtemp={dtemp_rx}") for line in devices)
    assert "{100k*res_rx}" in copy and "{2f*cap_rx}" in copy
    assert "res_tx" not in copy and "cap_tx" not in copy


def test_receive_copy_refuses_m_devices():
    with pytest.raises(netlists.NetlistError):
        netlists.receive_copy(".subckt bad a b\nM1 a b 0 0 nmos_rvt l=20n nfin=2\n.ends\n")


def test_renamed_cards_follow_the_process():
    slow = netlists.renamed_cards(-1)
    assert ".model nmos_rvt_rx" in slow and ".model pmos_rvt_rx" in slow
    assert netlists.model_file(-1).name == "7nm_SS.pm"
    assert netlists.model_file(1).name == "7nm_FF.pm"
    assert netlists.model_file("tt").name == "7nm_TT.pm"
    with pytest.raises(netlists.NetlistError):
        netlists.model_file(2)


def test_wire_loads_on_local_nets_only():
    text = wireload.annotate(CELL)
    pair = text[text.index(".subckt pair"):]
    assert pair.count("Cwire_") == 1 and "Cwire_0 m 0" in pair
    inverter = text[: text.index(".subckt pair")]
    assert "Cwire_" not in inverter


def test_wire_loads_restore_the_top_cell():
    raw = "**.subckt top a b\nX1 a n b inv\nX2 n b a inv\n**.ends\n.end\n"
    text = wireload.annotate(raw)
    assert text.startswith(".subckt top a b")
    assert "Cwire_0 n 0 {0.15f*wire_scale}" in text
    assert ".end\n" not in text + "\n" or text.rstrip().endswith(".ends")


def test_model_cards_need_the_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(netlists.NetlistError):
        netlists.model_file("tt")
