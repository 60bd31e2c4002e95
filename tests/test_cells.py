# ============================================================================
# test_cells.py    the mixer's devices by role, schematic and extraction
# ============================================================================
from pathlib import Path

import pytest

from keitrim import cells

SCHEMATIC = """** sch_path: mixer.sch
.subckt mixer rf_p rf_n lo_p lo_n bb_p bb_n mix_vg mix_vbleed vdd vss
*.PININFO rf_p:I
XRLP bb_p vdd vss sky130_fd_pr__res_high_po W=2.85 L=13 mult=1 m=1
XRLN bb_n vdd vss sky130_fd_pr__res_high_po W=2.85 L=13 mult=1 m=1
XCLP bb_p vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
XMQ1 bb_p lo_p tail_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='x'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 mult=1 m=1
XMQ2 bb_n lo_n tail_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
XMQ3 bb_p lo_n tail_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
XMQ4 bb_n lo_p tail_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
XMBP tail_p mix_vbleed vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=40 nf=16
XMBN tail_n mix_vbleed vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=40 nf=16
XMGP tail_p gate_p source_p vss sky130_fd_pr__nfet_01v8 L=0.25 W=120 nf=24
XMGN tail_n gate_n source_n vss sky130_fd_pr__nfet_01v8 L=0.25 W=120 nf=24
XRSP vss source_p vss sky130_fd_pr__res_high_po W=5.73 L=1.2 mult=1 m=1
XRSN vss source_n vss sky130_fd_pr__res_high_po W=5.73 L=1.2 mult=1 m=1
XCCP rf_p gate_p sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
XRGP mix_vg gate_p vss sky130_fd_pr__res_high_po W=0.35 L=19 mult=1 m=1
XRGN mix_vg gate_n vss sky130_fd_pr__res_high_po W=0.35 L=19 mult=1 m=1
.ends
"""

# an extraction in miniature: one device a finger, renumbered, dummies and parasitics
EXTRACTED = (Path(__file__).parent / "cases" / "mixer_extracted.spice").read_text()


def names(roles, role):
    return sorted(device.name for device in roles[role])


def test_schematic_roles():
    roles = cells.mixer_roles(cells.instances(SCHEMATIC, "mixer"))
    assert names(roles, "quad") == ["xmq1", "xmq2", "xmq3", "xmq4"]
    assert names(roles, "gm") == ["xmgn", "xmgp"]
    assert names(roles, "bleed") == ["xmbn", "xmbp"]
    assert names(roles, "load") == ["xrln", "xrlp"]
    assert names(roles, "degeneration") == ["xrsn", "xrsp"]
    assert names(roles, "gate_bias") == ["xrgn", "xrgp"]
    assert names(roles, "dummy") == []
    # the continuation line and the quoted expressions are not nets
    assert roles["quad"][0].nets == ("bb_p", "lo_p", "tail_p", "vss")


def test_extracted_roles_by_nets_with_swapped_drain_and_source():
    roles = cells.mixer_roles(cells.instances(EXTRACTED, "mixer"))
    assert names(roles, "quad") == ["x0", "x1", "x2", "x3", "x4"]
    assert names(roles, "dummy") == ["x10", "x5"]
    assert names(roles, "load") == ["x11", "x12"]
    assert names(roles, "degeneration") == ["x13", "x14"]
    assert names(roles, "gate_bias") == ["x15", "x16"]
    assert names(roles, "capacitor") == ["x17"]


def test_quad_index_follows_drain_and_source():
    roles = cells.mixer_roles(cells.instances(SCHEMATIC, "mixer"))
    assert {device.name: cells.quad_index(device) for device in roles["quad"]} == {
        "xmq1": 1, "xmq2": 2, "xmq3": 3, "xmq4": 4}


def test_finger_named_source_first_is_turned_round():
    roles = cells.mixer_roles(cells.instances(EXTRACTED, "mixer"))
    finger = {device.name: device for device in roles["quad"] + roles["dummy"]}
    assert "x0" in [device.name for device in roles["quad"]]
    assert cells.oriented(finger["x0"]) == ("bb_p", "lo_p", "tail_p", True)
    assert cells.oriented(finger["x1"]) == ("bb_p", "lo_p", "tail_p", False)
    assert cells.quad_index(finger["x0"]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_fingers_of_one_device_give_one_probe_named_the_usual_way(order):
    devices = cells.instances(EXTRACTED, "mixer")[::order]
    kept = cells.by_terminals(cells.mixer_roles(devices)["quad"])
    assert sorted(device.name for device in kept) == ["x1", "x2", "x3", "x4"]


def test_probe_path_of_a_finger():
    device = cells.Instance("x12", ("bb_p", "lo_p", "tail_p", "vss"), "sky130_fd_pr__nfet_01v8")
    assert cells.probe("xdut.xmixi", device, "id") == "@m.xdut.xmixi.x12.msky130_fd_pr__nfet_01v8[id]"
    with pytest.raises(cells.CellError):
        cells.probe("xdut.xmixi", cells.Instance("x1", ("a", "b"), "sky130_fd_pr__cap_mim_m3_1"), "id")


def test_device_with_no_role_fails():
    text = EXTRACTED.replace("X9 tail_n mix_vbleed", "X9 tail_n mix_vg")
    with pytest.raises(cells.CellError, match="no role"):
        cells.mixer_roles(cells.instances(text, "mixer"))


def test_missing_role_fails():
    text = EXTRACTED.replace("X13 source_p vss vss sky130_fd_pr__res_high_po_5p73 l=1.2\n", "")
    with pytest.raises(cells.CellError, match="degeneration"):
        cells.mixer_roles(cells.instances(text, "mixer"))


@pytest.mark.parametrize("text, says", [
    ("* nothing\n", "no complete subcircuit"),
    (".subckt mixer a b\nX1 a b sky130_fd_pr__cap_mim_m3_1\n", "no complete subcircuit"),
    (".subckt mixer a b\n.ends\n", "no instances"),
    (".subckt mixer a b\nX1 a\n.ends\n", "unreadable"),
])
def test_garbled_netlist_fails(text, says):
    with pytest.raises(cells.CellError, match=says):
        cells.instances(text, "mixer")


def test_unknown_model_fails():
    with pytest.raises(cells.CellError, match="no transistor"):
        cells.instances(".subckt mixer a b c\nX1 a b c d nokit_fet\n.ends\n", "mixer")[0].kind


def test_missing_file_fails(tmp_path):
    with pytest.raises(cells.CellError, match="cannot read"):
        cells.read(tmp_path / "none.spice", "mixer")
