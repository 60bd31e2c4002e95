"""Tests of the project's reduction of lna_core's extracted resistor mesh."""

import pytest

from layout import reduce_extraction as reduction

# Two fingers a half on vss, and a bank switch across the centre line. The p half's
# fingers meet at an inner node through 1 ohm each, the n half's likewise, and the
# two inner nodes meet through 6 ohm; the port hangs off the p side through 2 ohm.
# The switch's bulk hangs off the n side's inner node through 10 ohm.
MESH = """* lna_core, extracted by Magic
.subckt lna_core g_p g_n d_p d_n vss
X0 d_p__1 g_p__1 s_p__1 vss__t1 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X1 d_p__2 g_p__2 s_p__2 vss__t2 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X2 d_n__1 g_n__1 s_n__1 vss__t3 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X3 d_n__2 g_n__2 s_n__2 vss__t4 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
X4 x_p__1 code__1 x_n__1 vss__t5 sky130_fd_pr__nfet_01v8 w=5 l=0.15
R0 vss__t1 vss__a 1
R1 vss__t2 vss__a 1
R2 vss__t3 vss__b 1
R3 vss__t4 vss__b 1
R4 vss__a vss__b 6
R5 vss vss__a 2
R6 vss__t5 vss__b 10
R7 g_p g_p__1 5
C0 vss__t1 vss__t2 1e-15
C1 d_p__1 vss__t1 2e-15
C2 d_n__1 vss__t3 3e-15
.ends lna_core
"""


def reduced(text=MESH, nets=("vss",), pieces=1):
    out, notes = reduction.reduce(text, nets, pieces)
    return reduction.read(out), notes


def resistance(netlist, a, b):
    found = [r.rest[0] for r in netlist.resistors if set(r.nodes) == {a, b}]
    assert len(found) == 1, (a, b, netlist.resistors)
    return found[0]


def test_halves_merged_and_the_path_between_them_kept():
    netlist, _ = reduced()
    nodes = {node for r in netlist.resistors for node in r.nodes if node.startswith("vss")}
    assert nodes == {"vss", "vss__p_d_g_s", "vss__n_d_g_s", "vss__np_code_x"}
    # inner node a: two 1 ohm fingers in parallel, 0.5 ohm to the p half; likewise b
    # p half to n half: 0.5 + 6 + 0.5 ohm in series, with the port and switch hanging off
    # a and b; the exact star-mesh of a and b gives these values
    p, n, switch = "vss__p_d_g_s", "vss__n_d_g_s", "vss__np_code_x"
    ga, gb = 1 / 0.5, 1 / 0.5
    gab, gport, gswitch = 1 / 6, 1 / 2, 1 / 10
    # eliminate a (neighbours p, b, port), then b (neighbours n, switch, p, port)
    total_a = ga + gab + gport
    g_pb, g_p_port, g_b_port = ga * gab / total_a, ga * gport / total_a, gab * gport / total_a
    total_b = gb + gab * (ga + gport) / total_a + gswitch
    g_pn = g_pb * gb / total_b
    assert resistance(netlist, p, n) == pytest.approx(1 / g_pn, rel=1e-6)
    assert resistance(netlist, n, switch) == pytest.approx(total_b / (gb * gswitch), rel=1e-6)
    g_port_p = g_p_port + g_pb * g_b_port / total_b
    assert resistance(netlist, "vss", p) == pytest.approx(1 / g_port_p, rel=1e-6)
    assert resistance(netlist, "vss", n) == pytest.approx(total_b / (g_b_port * gb), rel=1e-6)


def test_series_path_of_a_simple_chain():
    # a single finger a half and no side branches: p to n is exactly 1 + 6 + 1 ohm
    text = """.subckt lna_core d_p d_n vss
X0 d_p__1 g_p s_p vss__t1 nfet
X1 d_n__1 g_n s_n vss__t3 nfet
R0 vss__t1 vss__a 1
R1 vss__t3 vss__b 1
R2 vss__a vss__b 6
R3 vss vss__t1 1000
.ends
"""
    netlist, _ = reduced(text)
    assert resistance(netlist, "vss__p_d_g_s", "vss__n_d_g_s") == pytest.approx(8.0)
    assert resistance(netlist, "vss", "vss__p_d_g_s") == pytest.approx(1000.0)


def test_devices_and_other_nets_unchanged():
    netlist, _ = reduced()
    source = reduction.read(MESH)
    assert [d.name for d in netlist.devices] == [d.name for d in source.devices]
    assert [d.nodes[:3] for d in netlist.devices] == [d.nodes[:3] for d in source.devices]
    assert netlist.devices[0].nodes[3] == "vss__p_d_g_s"
    assert netlist.devices[2].nodes[3] == "vss__n_d_g_s"
    assert any(r.nodes == ["g_p", "g_p__1"] and r.rest[0] == 5 for r in netlist.resistors)
    assert netlist.ports == source.ports


def test_capacitance_kept_and_shorted_capacitance_said():
    netlist, notes = reduced()
    caps = {tuple(c.nodes): c.rest[0] for c in netlist.capacitors}
    assert caps == {("d_p__1", "vss__p_d_g_s"): 2e-15, ("d_n__1", "vss__n_d_g_s"): 3e-15}
    assert "1.000 fF inside merged nodes dropped" in notes[1]


def test_nearest_clusters_join_the_nearest_first():
    # four nodes on a line at 0, 1, 10 and 12 ohm
    spots = [0.0, 1.0, 10.0, 12.0]
    distance = [[abs(a - b) for b in spots] for a in spots]
    found = sorted(sorted(c) for c in reduction.nearest_clusters(distance, 2))
    assert found == [[0, 1], [2, 3]]
    reversed_spots = spots[::-1]
    distance = [[abs(a - b) for b in reversed_spots] for a in reversed_spots]
    found = sorted(sorted(c) for c in reduction.nearest_clusters(distance, 2))
    assert found == [[0, 1], [2, 3]]
    assert sorted(map(sorted, reduction.nearest_clusters(distance, 4))) == [[0], [1], [2], [3]]
    assert sorted(map(sorted, reduction.nearest_clusters(distance, 1))) == [[0, 1, 2, 3]]


def test_resistance_between_a_known_network():
    # port 0, node 1 at 2 ohm from it, node 2 at 3 ohm from node 1
    g = [[0.5, -0.5, 0.0], [-0.5, 0.5 + 1 / 3, -1 / 3], [0.0, -1 / 3, 1 / 3]]
    import numpy
    distance = reduction.resistance_between(numpy.array(g), 0)
    assert distance[0, 1] == pytest.approx(2.0)
    assert distance[1, 2] == pytest.approx(3.0)
    assert distance[0, 2] == pytest.approx(5.0)


def test_pieces_keep_the_fingers_apart():
    # two pieces a half: each finger of a half keeps its own node and its own 1 ohm to the inner node
    netlist, notes = reduced(pieces=2)
    nodes = {node for r in netlist.resistors for node in r.nodes if node.startswith("vss")}
    assert {"vss__p_d_g_s_0", "vss__p_d_g_s_1", "vss__n_d_g_s_0", "vss__n_d_g_s_1"} <= nodes
    assert "at most 2 nodes each" in notes[0]


def test_written_netlist_reads_back():
    out, _ = reduction.reduce(MESH, ("vss",))
    assert out.startswith("* lna_core, extracted by Magic\n* reduced by")
    assert reduction.read(out).cell == "lna_core"


@pytest.mark.parametrize("broken, says", [
    (MESH.replace("R4 vss__a vss__b 6", "R4 vss__a vss__b six"), "not a value"),
    (MESH.replace("R4 vss__a vss__b 6", "R4 vss__a vss__b -6"), "not a value"),
    (MESH.replace("R4 vss__a vss__b 6", "R4 vss__a vss__b"), "expected name"),
    (MESH.replace(".ends lna_core\n", ""), "no complete"),
    (MESH.replace("R5 vss vss__a 2", "R5 vss__c vss__d 2"), "no resistor at its port"),
    (MESH.replace("R6 vss__t5 vss__b 10", "R6 vss__t5 vss__b 10\nR8 vss__c vss__d 2"), "a piece of its network"),
    (MESH.replace("R5 vss vss__a 2", "R5 vss__a g_p__1 2"), "joins two nets"),
    ("", "no complete"),
])
def test_garbled_netlists_fail(broken, says):
    with pytest.raises(reduction.ExtractionError, match=says):
        reduction.reduce(broken, ("vss",))


def test_net_that_is_no_port_fails():
    with pytest.raises(reduction.ExtractionError, match="not a port"):
        reduction.reduce(MESH, ("vcas",))


def test_command_line(tmp_path, capsys):
    source, target = tmp_path / "full.spice", tmp_path / "reduced.spice"
    source.write_text(MESH)
    assert reduction.main([str(source), str(target), "vss"]) == 0
    assert "7 resistors among 8 nodes became" in capsys.readouterr().out
    assert reduction.read(target.read_text()).cell == "lna_core"
    assert reduction.main([str(tmp_path / "missing.spice"), str(target)]) == 1
    assert "reduce_extraction:" in capsys.readouterr().err
