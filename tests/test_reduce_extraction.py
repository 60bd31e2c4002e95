"""Tests of the project's reduction of lna_core's extracted netlist."""

import numpy
import pytest

from layout import reduce_extraction as reduction

# Two columns a half, each a finger of M1 whose bulk node is its own. On vss the p
# half's bulks meet at an inner node through 1 ohm each, the n half's likewise, and
# the two inner nodes meet through 6 ohm; the port hangs off the p side through
# 2 ohm. Each finger's gate hangs off its half's gate port through 10 ohm.
MESH = """* lna_core, extracted by Magic
.subckt lna_core g_p g_n s_p s_n vss
X0 c_p__1 g_p__1 s_p__1 vss__t1 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=3.5 l=0.15
X1 s_p__2 g_p__2 c_p__2 vss__t2 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=3.5 l=0.15
X2 c_n__1 g_n__1 s_n__1 vss__t3 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=3.5 l=0.15
X3 c_n__2 g_n__2 s_n__2 vss__t4 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=3.5 l=0.15
R0 vss__t1 vss__a 1
R1 vss__t2 vss__a 1
R2 vss__t3 vss__b 1
R3 vss__t4 vss__b 1
R4 vss__a vss__b 6
R5 vss vss__a 2
R6 g_p g_p__1 10
R7 g_p g_p__2 10
R8 g_n g_n__1 10
R9 g_n g_n__2 10
R10 s_p s_p__1 1
R11 s_p s_p__2 1
R12 s_n s_n__1 1
R13 s_n s_n__2 1
R14 c_p__1 c_p__2 1
R15 c_n__1 c_n__2 1
C0 c_p__1 vss__t1 2e-15
C1 c_p__2 vss__t2 3e-15
C2 g_p__1 c_p__1 1e-15
.ends lna_core
"""


def reduced(text=MESH, pieces=1):
    out, notes = reduction.reduce(text, pieces)
    return reduction.read(out), notes


def between(netlist, a, b):
    found = [r.rest[0] for r in netlist.resistors if set(r.nodes) == {a, b}]
    assert len(found) == 1, (a, b, netlist.resistors)
    return found[0]


def test_fingers_of_one_half_become_one_device():
    netlist, notes = reduced()
    assert len(netlist.devices) == 2
    assert "4 devices became 2" in notes[0]
    for device in netlist.devices:
        assert "m=2" in device.rest
        # the reversed finger was turned round: drain on c, source on s, with its areas swapped
        assert [node.split("__")[0] for node in device.nodes[:3]] in (["c_p", "g_p", "s_p"], ["c_n", "g_n", "s_n"])


def test_path_between_the_halves_kept_exactly():
    netlist, _ = reduced()
    p = netlist.devices[0].nodes[3]
    n = netlist.devices[1].nodes[3]
    # p bulks 0.5 ohm to a, n bulks 0.5 ohm to b, a to b 6 ohm, port 2 ohm off a:
    # eliminating a and b exactly
    ga, gab, gport = 2.0, 1 / 6, 0.5
    total_a = ga + gab + gport
    g_pb, g_p_port, g_b_port = ga * gab / total_a, ga * gport / total_a, gab * gport / total_a
    total_b = 2.0 + g_pb + g_b_port
    assert between(netlist, p, n) == pytest.approx(total_b / (g_pb * 2.0), rel=1e-6)
    assert between(netlist, "vss", n) == pytest.approx(total_b / (g_b_port * 2.0), rel=1e-6)
    assert between(netlist, "vss", p) == pytest.approx(1 / (g_p_port + g_pb * g_b_port / total_b), rel=1e-6)


def test_merged_gates_take_their_resistors_in_parallel():
    netlist, _ = reduced()
    gate = netlist.devices[0].nodes[1]
    assert between(netlist, "g_p", gate) == pytest.approx(5.0)


def test_two_pieces_keep_the_fingers_apart():
    netlist, notes = reduced(pieces=2)
    assert len(netlist.devices) == 4
    assert all("m=" not in word for device in netlist.devices for word in device.rest)
    gates = {device.nodes[1] for device in netlist.devices if device.nodes[1].startswith("g_p")}
    assert len(gates) == 2
    for gate in gates:
        assert between(netlist, "g_p", gate) == pytest.approx(10.0)


def test_capacitance_kept_or_counted():
    netlist, notes = reduced()
    total = sum(c.rest[0] for c in netlist.capacitors)
    assert total == pytest.approx(6e-15)
    assert "0.000 fF" in notes[-1]


def test_other_sizes_are_not_merged():
    text = MESH.replace("X3 c_n__2 g_n__2 s_n__2 vss__t4 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=3.5",
                        "X3 c_n__2 g_n__2 s_n__2 vss__t4 sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 w=7")
    netlist, _ = reduced(text)
    assert len(netlist.devices) == 3


def test_nearest_clusters_join_the_nearest_first():
    # four nodes on a line at 0, 1, 10 and 12 ohm, in both orders
    for spots in ([0.0, 1.0, 10.0, 12.0], [12.0, 10.0, 1.0, 0.0]):
        distance = [[abs(a - b) for b in spots] for a in spots]
        found = sorted(sorted(c) for c in reduction.nearest_clusters(distance, 2))
        assert found == [[0, 1], [2, 3]]
        assert sorted(map(sorted, reduction.nearest_clusters(distance, 4))) == [[0], [1], [2], [3]]
        assert sorted(map(sorted, reduction.nearest_clusters(distance, 1))) == [[0, 1, 2, 3]]


def test_resistance_between_a_known_network():
    # port 0, node 1 at 2 ohm from it, node 2 at 3 ohm from node 1
    g = numpy.array([[0.5, -0.5, 0.0], [-0.5, 0.5 + 1 / 3, -1 / 3], [0.0, -1 / 3, 1 / 3]])
    distance = reduction.resistance_between(g, 0)
    assert distance[0, 1] == pytest.approx(2.0)
    assert distance[1, 2] == pytest.approx(3.0)
    assert distance[0, 2] == pytest.approx(5.0)


def test_written_netlist_reads_back():
    out, _ = reduction.reduce(MESH, 1)
    assert out.startswith("* lna_core, extracted by Magic\n* reduced by")
    assert reduction.read(out).cell == "lna_core"


@pytest.mark.parametrize("broken, says", [
    (MESH.replace("R4 vss__a vss__b 6", "R4 vss__a vss__b six"), "not a value"),
    (MESH.replace("R4 vss__a vss__b 6", "R4 vss__a vss__b -6"), "not a value"),
    (MESH.replace("R4 vss__a vss__b 6", "R4 vss__a vss__b"), "expected name"),
    (MESH.replace(".ends lna_core\n", ""), "no complete"),
    (MESH.replace("R5 vss vss__a 2", "R5 vss__c vss__d 2"), "no resistor at its port"),
    (MESH.replace("R5 vss vss__a 2", "R5 vss vss__a 2\nR16 vss__c vss__d 2"), "a piece of its network"),
    (MESH.replace("R5 vss vss__a 2", "R5 vss__a g_p__1 2"), "joins two nets"),
    (MESH.replace("R14 c_p__1 c_p__2 1", "R14 c_p__1 c_p__3 1"), "off its resistor network"),
    (MESH.replace("w=3.5 l=0.15\nX1", "w=3.5 l=0.15 m=2\nX1"), "already carries m"),
    ("", "no complete"),
])
def test_garbled_netlists_fail(broken, says):
    with pytest.raises(reduction.ExtractionError, match=says):
        reduction.reduce(broken, 1)


def test_command_line(tmp_path, capsys):
    source, target = tmp_path / "full.spice", tmp_path / "reduced.spice"
    source.write_text(MESH)
    assert reduction.main([str(source), str(target)]) == 0
    assert "devices became" in capsys.readouterr().out
    assert reduction.read(target.read_text()).cell == "lna_core"
    assert reduction.main([str(tmp_path / "missing.spice"), str(target)]) == 1
    assert "reduce_extraction:" in capsys.readouterr().err
    assert reduction.main(["--help"]) == 0
    assert reduction.main([]) == 2
