import numpy as np
import pytest

from bidbranch import reconstruct, weights

NOMINAL = weights.load()


def test_search_and_code_agree_within_half_an_lsb():
    for level in (-560.0, -485.3, -0.7, 0.3, 61.2, 484.6, 560.0):
        bits = reconstruct.search(level, NOMINAL)
        assert abs(reconstruct.code(bits, NOMINAL) - level) <= NOMINAL["last"] + 1e-9


def test_delta_moves_branch_a_up():
    level = 100.0
    with_delta = reconstruct.code(reconstruct.search(level, NOMINAL, NOMINAL["delta"]), NOMINAL)
    assert with_delta - level == pytest.approx(NOMINAL["delta"], abs=NOMINAL["last"])


def test_output_removes_delta_and_averages():
    bits_a = reconstruct.search(-200.0, NOMINAL, NOMINAL["delta"])
    bits_b = reconstruct.search(-200.0, NOMINAL)
    assert reconstruct.output(bits_a, bits_b, NOMINAL) == pytest.approx(-200.0, abs=NOMINAL["last"])


def test_first_decision_is_the_sign():
    # A swapped polarity or bit order would flip this.
    high = reconstruct.code([1] + [0] * 11, NOMINAL)
    assert high == pytest.approx(2 * NOMINAL["steps"][0] - sum(NOMINAL["steps"]) - NOMINAL["last"])
    assert reconstruct.code([0] + [1] * 11, NOMINAL) == pytest.approx(-high)


@pytest.mark.parametrize("bits", [[1] * 11, [2] + [0] * 11, [[1] * 13]])
def test_garbled_decisions_fail(bits):
    with pytest.raises(ValueError):
        reconstruct.code(bits, NOMINAL)


def test_weights_come_from_the_unit_counts():
    fresh = weights.nominal(weights.unit_counts(weights.NETLIST.read_text()))
    assert np.allclose(fresh["steps"], NOMINAL["steps"]) and fresh["delta"] == pytest.approx(NOMINAL["delta"])
    # 512 units of Cs against 4 x 136 units of step 1, every unit alike
    assert NOMINAL["steps"] == [272, 144, 72, 40, 22, 12, 6, 4, 2, 1, 1] and NOMINAL["delta"] == 32


def test_unit_counts_of_groups_and_of_a_flat_netlist():
    groups = """.subckt cdac_u1 top bottom
xc top bottom cap_cmim w=1.15u l=1.15u
.ends cdac_u1
.subckt cdac_u2 top bottom
xa top bottom cdac_u1
xb top bottom cdac_u1
.ends cdac_u2
.subckt cdac top_p top_n vs_p p_h1 vss
xcs top_p vs_p cdac_u2
xh top_p p_h1 cdac_u1
.ends cdac
"""
    flat = """.subckt cdac top_p top_n vs_p p_h1 vss
X0 top_p vs_p cap_cmim l=1.15u w=1.15u
X1 top_p vs_p cap_cmim l=1.15u w=1.15u
X2 top_p p_h1 cap_cmim l=1.15u w=1.15u
X3 vss vss cap_cmim l=1.15u w=1.15u
Cw0 top_p vss 1e-15
.ends
"""
    assert weights.unit_counts(groups) == weights.unit_counts(flat) == {"vs_p": 2, "p_h1": 1}


@pytest.mark.parametrize("line", ["xh top_p p_h1 cap_cmim w=2u l=2u", "xh top_p p_h1 cap_cmim w=1.15u l=1.15u m=2",
                                  "xh vss p_h1 cap_cmim w=1.15u l=1.15u", "xh top_p p_h1 cdac_u3"])
def test_capacitors_that_are_not_units_on_a_top_plate_fail(line):
    with pytest.raises(ValueError):
        weights.unit_counts(f".subckt cdac top_p p_h1 vss\n{line}\n.ends cdac\n")


def test_weight_file_without_delta_fails(tmp_path):
    broken = tmp_path / "weights.json"
    broken.write_text('{"steps": [1, 2], "last": 0.5}')
    with pytest.raises(ValueError):
        weights.load(broken)
