import numpy as np
import pytest

from bidbranch import model, model_bench, weights
from bidbranch.measure import BenchError

NETLIST = weights.NETLIST.read_text()
PLATES = sorted(weights.unit_counts(NETLIST))


UNIT = 2.4e-15
OWN = {net: (UNIT * units, units) for net, units in weights.unit_counts(NETLIST).items()}
CROSS = {**{net: 0.01e-15 * units for net, (_, units) in OWN.items()}, "vs_p": 11e-15, "vs_n": 5.5e-15}
NETWORK = dict(capacitors=OWN, cross=CROSS, parasitic_p=230e-15, parasitic_n=250e-15, coupling=450e-15)


def capacitance_text(network=NETWORK, skip=None):
    """The lines of the capacitance run for a known network, at 1 MHz and with ngspice's six digits. The
    tops also see the bias resistors and an unequal pair of transconductances, which must not count."""
    omega = 2 * np.pi * model_bench.FREQUENCY
    to_top = {}
    for net, (value, _) in network["capacitors"].items():
        other = network["cross"][net]
        to_top[net] = np.array([value, other] if model.side_of(net) == "p" else [other, value])
    total = sum(to_top.values()) + [network["parasitic_p"], network["parasitic_n"]]
    coupling = network["coupling"]
    capacitance = np.array([[total[0] + coupling, -coupling], [-coupling, total[1] + coupling]])
    conductance = np.array([[3e-6, -2e-6], [-1e-6, 3e-6]])
    impedance = np.linalg.inv(conductance + 1j * omega * capacitance)

    def line(kind, name, response):
        return f"{kind} {name} = " + " ".join(f"{part:.6g}" for value in response for part in (value.real, value.imag))

    lines = [line("inject", top, impedance[:, index]) for index, top in enumerate(("top_p", "top_n"))]
    lines += [line("plate", net, impedance @ (1j * omega * to_top[net])) for net in PLATES if net != skip]
    return "\n".join(lines) + "\n"


# CAPACITANCES
def test_known_network_is_recovered_from_the_responses_of_both_tops():
    found = model_bench.capacitances(capacitance_text(), NETLIST)
    assert found["coupling"] == pytest.approx(450e-15, rel=1e-4)
    assert found["parasitic_p"] == pytest.approx(230e-15, rel=1e-3)
    assert found["parasitic_n"] == pytest.approx(250e-15, rel=1e-3)
    for net in PLATES:
        assert found["capacitors"][net] == (pytest.approx(OWN[net][0], rel=1e-4), OWN[net][1])
        assert found["cross"][net] == pytest.approx(CROSS[net], rel=1e-3)
    assert found["cross"]["vs_p"] == pytest.approx(11e-15, rel=1e-4)


def test_recovered_network_is_a_model_part(tmp_path):
    parameters = model.Parameters(**model_bench.capacitances(capacitance_text(), NETLIST), tau=85e-12, noise_v=88e-6,
                                  offset_sigma_v=0.94e-3)
    assert parameters.top_capacitance("n") == pytest.approx(
        sum(value for net, (value, _) in OWN.items() if model.side_of(net) == "n")
        + sum(value for net, value in CROSS.items() if model.side_of(net) == "p") + 250e-15, rel=1e-4)
    parameters.save(tmp_path / "parameters.json")
    assert model.Parameters.load(tmp_path / "parameters.json") == parameters


def test_a_missing_plate_fails():
    with pytest.raises(BenchError, match="plates"):
        model_bench.capacitances(capacitance_text(skip="n_l3"), NETLIST)


def test_a_missing_injection_fails():
    text = "\n".join(line for line in capacitance_text().split("\n") if not line.startswith("inject top_n"))
    with pytest.raises(BenchError, match="tops"):
        model_bench.capacitances(text, NETLIST)


@pytest.mark.parametrize("change", [
    lambda line: " ".join(line.split()[:-1]),
    lambda line: line.replace(line.split()[3], "nan"),
    lambda line: line.replace(line.split()[3], line.split()[3] + ".5"),
    lambda line: line.replace("plate", "share"),
    lambda line: line + "\n" + line,
    lambda line: line + "\ntotal top_p = 3.24964E-12",
])
def test_a_garbled_line_fails(change):
    lines = capacitance_text().split("\n")
    index = next(index for index, line in enumerate(lines) if line.startswith("plate p_h4 "))
    lines[index] = change(lines[index])
    with pytest.raises(BenchError, match="capacitance run wrote"):
        model_bench.capacitances("\n".join(lines), NETLIST)


def test_plates_over_the_total_fail():
    with pytest.raises(BenchError, match="negative"):
        model_bench.capacitances(capacitance_text({**NETWORK, "parasitic_n": -0.2e-12}), NETLIST)


def test_a_plate_on_the_wrong_top_fails():
    cross = {**CROSS, "p_h2": 3 * OWN["p_h2"][0]}
    with pytest.raises(BenchError, match="p_h2"):
        model_bench.capacitances(capacitance_text({**NETWORK, "cross": cross}), NETLIST)


# SETTLING, NOISE
def test_settling_reads_tau():
    assert model_bench.settling("tau_s = 8.46501E-11\n") == pytest.approx(8.46501e-11)


@pytest.mark.parametrize("text", ["", "tau_s = 2e-8\n", "tau_s = 0\n"])
def test_settling_missing_or_out_of_range_fails(text):
    with pytest.raises(BenchError):
        model_bench.settling(text)


def test_noise_reads_microvolts():
    assert model_bench.noise("preamp_noise_uv = 87.5\nnoise_uv = 88.1833\n") == pytest.approx(88.1833e-6)
    with pytest.raises(BenchError):
        model_bench.noise("preamp_noise_uv = 87.5\n")


# OFFSET
def offset_text(preamp, latch, gain=20.0):
    lines = [f"preamp {index} = {value:.6g} {gain:.6g}" for index, value in enumerate(preamp, 1)]
    lines += [f"latch {index} = {value:.6g}" for index, value in enumerate(latch, 1)]
    return "\n".join(lines) + "\n"


def test_offset_sigma_adds_the_latch_pair_over_the_preamp_gain():
    preamp = np.linspace(-1.5e-3, 1.5e-3, model_bench.OFFSET_COPIES)
    sigma, offsets = model_bench.offset_sigma(offset_text(preamp, np.zeros_like(preamp)))
    assert sigma == pytest.approx(np.std(preamp, ddof=1))
    latch = np.full_like(preamp, 10e-3)
    _, shifted = model_bench.offset_sigma(offset_text(preamp, latch))
    assert np.allclose(np.array(shifted) - offsets, 10e-3 / 20.0)


def test_an_unbalanced_copy_fails():
    preamp = np.zeros(model_bench.OFFSET_COPIES)
    preamp[3] = -1
    with pytest.raises(BenchError, match="copy 4"):
        model_bench.offset_sigma(offset_text(preamp, np.zeros_like(preamp)))


def test_a_missing_copy_fails():
    preamp = np.zeros(model_bench.OFFSET_COPIES - 1)
    with pytest.raises(BenchError):
        model_bench.offset_sigma(offset_text(preamp, preamp))


# MISMATCH HEADER
HEADER = """* typ
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1
"""


def test_mismatch_header_switches_mos_resistor_and_capacitor_libraries(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = model_bench.mismatch_header(path)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "res_typ_mismatch" in text and "cap_wcs_mismatch" in text
    assert "hbt_typ\n" in text and "dio_tt\n" in text and ".option seed=1" in text


def test_mismatch_header_without_libraries_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* empty\n.option seed=1\n")
    with pytest.raises(BenchError):
        model_bench.mismatch_header(path)


def test_plain_deck_gets_models_after_its_title():
    text = model_bench.deck_with_models("comparator_noise.sp")
    title, first, *_ = text.split("\n")
    assert title.startswith("comparator input-referred noise") and first == ".include $SIGNOFF_HEADER"


# HEADER OF A DECK'S RUN
def test_header_is_taken_from_the_deck_that_signoff_ran(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER + '.include "/project/build/extra.spice"\n.include cells.spice\nvdd vdd 0 1.2\n')
    text = model_bench.deck_header(tmp_path).read_text()
    assert text.startswith("* typ\n.lib") and "extra.spice" in text
    assert "cells.spice" not in text and "vdd vdd" not in text


@pytest.mark.parametrize("deck", [None, "* no models\n.include cells.spice\n", HEADER])
def test_header_without_a_deck_models_or_cells_fails(tmp_path, deck):
    if deck is not None:
        (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(BenchError):
        model_bench.deck_header(tmp_path)


# FIGURES
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_draw_is_reported_in_either_order(reverse):
    rising = np.linspace(58.0, 64.0, model_bench.PARTS)
    order = rising[::-1] if reverse else rising
    results = {0: order - 2.0, model_bench.STRETCH: order - 0.5, model_bench.CONVERSIONS: order}
    found = model_bench.sndr_figures(results)
    assert found["sndr_min_db"] == pytest.approx(58.0)
    assert found["sndr_min_50k_db"] == pytest.approx(57.5)
    assert found["sndr_nominal_min_db"] == pytest.approx(56.0)
    assert found["sndr_median_db"] == pytest.approx(61.0)


def test_missing_snapshot_or_draw_fails():
    full = np.full(model_bench.PARTS, 60.0)
    with pytest.raises(BenchError):
        model_bench.sndr_figures({0: full, model_bench.CONVERSIONS: full})
    with pytest.raises(BenchError):
        model_bench.sndr_figures({0: full, model_bench.STRETCH: full, model_bench.CONVERSIONS: full[:-1]})
