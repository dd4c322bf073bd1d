import numpy as np
import pytest

from bidbranch import measure, stress_post
from bidbranch.measure import BenchError

NETLIST = """* cells
.subckt sampler vin vs sample vdd vss
xmsw vs g vin vss sg13_lv_nmos w=20u l=0.13u ng=4
xmoff1 g vdd g_m g_m sg13_lv_nmos w=4u l=0.13u ng=1
xmgpu gp trk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
rwire g vss 1meg
.ends sampler
"""
INNER = ["g", "g_m", "gp", "trk"]


def waves(**overrides):
    """Node voltages of both instances over a short record: everything at 0.5 V unless overridden."""
    time = np.linspace(0, 10e-9, 11)
    nodes = {"time": time, "vdd": np.full(11, 1.2), "sample": np.zeros(11), "vinp": np.full(11, 0.5),
             "vinn": np.full(11, 0.5), "xcore.vs_p": np.full(11, 0.5), "xcore.vs_n": np.full(11, 0.5)}
    for instance in ("xsp", "xsn"):
        for net in INNER:
            nodes[f"xcore.{instance}.{net}"] = np.full(11, 0.5)
    for name, value in overrides.items():
        nodes[name.replace("__", ".")] = np.asarray(value, dtype=float)
    return nodes


def pulse(peak, at=5, base=0.5):
    wave = np.full(11, base)
    wave[at] = peak
    return wave


def worst(nodes):
    return stress_post.stress(nodes, stress_post.devices(NETLIST))


def test_known_pair_is_found():
    (value, label), _ = worst(waves(xcore__xsp__gp=pulse(-0.3)))
    assert value == pytest.approx(1.5)      # xmgpu: vdd 1.2 against gp -0.3
    assert label.startswith("xsp.xmgpu v")


def test_either_sign_of_a_pair_counts():
    above, _ = worst(waves(xcore__xsn__g_m=pulse(1.9, base=0.5), xcore__xsn__g=np.full(11, 0.2)))
    below, _ = worst(waves(xcore__xsn__g_m=np.full(11, 0.2), xcore__xsn__g=pulse(1.9, base=0.5)))
    assert above[0] == pytest.approx(1.7) and below[0] == pytest.approx(1.7)


@pytest.mark.parametrize("first, second", [(1.9, 1.7), (1.7, 1.9)])
def test_the_larger_of_two_unequal_peaks_wins_in_either_order(first, second):
    nodes = waves(xcore__xsp__gp=pulse(1.2 - first, at=3), xcore__xsn__gp=pulse(1.2 - second, at=7))
    (value, label), _ = worst(nodes)
    assert value == pytest.approx(max(first, second))
    assert label.startswith("xsp" if first > second else "xsn")


def test_gate_to_bulk_over_an_inverted_channel_is_an_exception():
    # boosted gate 2.2 V with the channel at 1.0 V: gb over the limit, gs and gd 1.2 V
    nodes = waves(xcore__xsp__g=pulse(2.2), xcore__xsp__g_m=pulse(1.0), vinp=pulse(1.0), xcore__vs_p=pulse(1.0))
    (value, label), exceptions = worst(nodes)
    assert value < stress_post.LIMIT
    vgb, vgs, vgd, instance = exceptions["xmsw_gb"]
    assert (vgb, vgs, vgd, instance) == (pytest.approx(2.2), pytest.approx(1.2), pytest.approx(1.2), "xsp")


def test_gate_to_bulk_without_a_channel_is_not_excepted():
    # the same 2.2 V gate-to-bulk with the drain left at 2.0 V: no channel at the drain end
    nodes = waves(xcore__xsp__g=pulse(2.2), xcore__xsp__g_m=pulse(1.0), vinp=pulse(1.0), xcore__vs_p=pulse(2.0))
    (value, label), _ = worst(nodes)
    assert value == pytest.approx(2.2) and "channel not inverted" in label


def test_a_node_that_was_not_saved_fails():
    nodes = waves()
    del nodes["xcore.xsn.gp"]
    with pytest.raises(BenchError, match="gp of xsn"):
        worst(nodes)


def test_netlist_without_a_sampler_fails():
    with pytest.raises(BenchError, match="no sampler"):
        stress_post.devices(".subckt comparator a b\n.ends\n")


def test_data_file_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / stress_post.DATA
    path.write_text(" time  v(vdd)  xcore.xsp.g\n 0 1.2 0\n 1e-9 1.2 2.1\n")
    nodes = stress_post.read_nodes(path)
    assert nodes["xcore.xsp.g"][1] == pytest.approx(2.1) and nodes["vdd"][0] == pytest.approx(1.2)
    path.write_text(" time  vdd\n 0 1.2\n 1e-9 oops\n")
    with pytest.raises(BenchError, match="can't be read"):
        stress_post.read_nodes(path)
    path.write_text(" time  vdd  g\n 0 1.2\n 1e-9 1.2\n")
    with pytest.raises(BenchError, match="columns"):
        stress_post.read_nodes(path)
    with pytest.raises(BenchError, match="missing"):
        stress_post.read_nodes(tmp_path / "absent.txt")


def test_the_scale_named_again_is_read_once(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time sample time vdd\n0 0 0 1.2\n1e-9 1 1e-9 1.2\n")
    nodes = measure.read_nodes(path)
    assert sorted(nodes) == ["sample", "time", "vdd"]


def test_a_name_twice_with_different_values_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" frequency top_p top_p\n1e6 0.1 0.2\n1e6 0.1 0.2\n")
    with pytest.raises(BenchError, match="twice"):
        measure.read_nodes(path)
