"""Behavioural model of both branches, after the model of "Split-delta background calibration for SAR
ADCs" (Sections II and III), with its settling term (Section IV, eq. 17).

Voltages are those at the comparator inputs. Every figure is turned into LSB of the input by one
nominal gain, that of the input to the comparator (Cs/Ct of uncoupled tops) times VREF/512, so a weight
in LSB is the input step that a DAC step matches.
"""
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from . import calibration, spectrum, weights

STEPS = 11
DECISIONS = 12
RATE = 1e6
PERIOD = 62.5e-9                  # controller clock
SETTLE = PERIOD / 2 - 1e-9        # high half less clock-to-output and driver delay
BOLTZMANN = 1.380649e-23
FULL_SCALE_LSB = 512.0            # peak of the differential input
COMMON_MODE = 0.5                 # input common mode, VREF / 2 at the bench reference
TEST_LENGTH = 8192
TEST_BIN = 3711                   # 453.0 kHz, odd so every phase is distinct
CHUNK = 16 * calibration.RECORD

# The kit's area law for cap_cmim: relative sigma of 1% over the square root of the area in um2. Each
# unit is drawn apart, so a capacitor of k units has the unit's sigma over the square root of k.
CAP_MISMATCH = 0.01
UNIT_MISMATCH = CAP_MISMATCH / math.sqrt(weights.UNIT_AREA)

# The sampler bench's held delays differed between the branches by up to 185 ps over its mismatch
# samples at the three corners (CI run of commit 3db3ccf). Every modelled part gets that skew, with a
# random sign, because no block simulation of the model measures it.
BRANCH_SKEW = 185e-12


@dataclasses.dataclass
class Parameters:
    """Block figures at one corner. capacitors maps a bottom-plate net (vs_p, p_h1, ...) to its nominal
    capacitance to its own side's top in F and its number of units, and cross maps it to its
    capacitance to the other side's top. coupling is the capacitance between the two tops, and
    parasitic is what else loads each top to ground."""
    capacitors: dict
    parasitic_p: float
    parasitic_n: float
    tau: float
    noise_v: float
    offset_sigma_v: float
    vref: float = 1.0
    temperature: float = 27.0
    skew: float = BRANCH_SKEW
    cross: dict = dataclasses.field(default_factory=dict)
    coupling: float = 0.0

    @classmethod
    def typical(cls):
        """Figures of a typical part without simulation, for tests: the unit counts of cells/cdac.spice
        with the kit's typical unit, and round figures for the rest. The noise and offset are those of the
        comparator benches at typ. The parasitic (50 fF of wiring and the 106 fF input of the first
        comparator) and the time constant (the plan's 0.3 ns) are older estimates; the model bench
        measures 0.38 pF and 85 ps at typ. The tops of this part do not couple, neither to each other nor
        to the other side's plates, so its weights are exactly the nominal ones."""
        unit = weights.unit_capacitance()
        counts = weights.unit_counts(weights.NETLIST.read_text())
        capacitors = {net: (unit * units, units) for net, units in counts.items()}
        return cls(capacitors, parasitic_p=0.16e-12, parasitic_n=0.16e-12, tau=0.3e-9, noise_v=88e-6, offset_sigma_v=0.94e-3)

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data["capacitors"] = {net: tuple(value) for net, value in data["capacitors"].items()}
        return cls(**data)

    def top_capacitance(self, side):
        """Everything from one top to ground: its own plates, the other side's plates and the parasitic."""
        own = sum(value for net, (value, _) in self.capacitors.items() if side_of(net) == side)
        other = sum(value for net, value in self.cross.items() if side_of(net) != side)
        return own + other + (self.parasitic_p if side == "p" else self.parasitic_n)

    def input_gain(self):
        """Nominal gain from the differential input to the comparator, Cs/Ct when the tops do not couple."""
        nominal = {net: value for net, (value, _) in self.capacitors.items()}
        return _branch(self, nominal, {net: self.cross.get(net, 0.0) for net in nominal}, False)["gain"]

    def lsb_volts(self):
        """One LSB of the input, seen at the comparator."""
        return self.input_gain() * self.vref / FULL_SCALE_LSB


def side_of(net):
    return "p" if net in ("vs_p", "p_dh") or net.startswith("p_") else "n"


@dataclasses.dataclass
class Parts:
    """Drawn parts, every array with one row a part. Weights and levels are in LSB."""
    weights_a: np.ndarray         # analog step weights, parts x 11
    weights_b: np.ndarray
    constant_a: np.ndarray        # level shift of each step whatever its decision, parts x 11
    constant_b: np.ndarray
    delta: np.ndarray             # A only
    gain_a: np.ndarray            # input gain against the nominal one
    gain_b: np.ndarray
    shift_a: np.ndarray           # input common mode through the coupled tops, plus the comparator offset
    shift_b: np.ndarray
    sampling_noise_a: np.ndarray  # kT/C of the top-plate reset, rms
    sampling_noise_b: np.ndarray
    skew: np.ndarray              # A samples this much later than B, s
    settled: np.ndarray           # 12 x 11: share of step j settled at decision k
    noise: float                  # comparator noise, rms, each decision

    @property
    def count(self):
        return len(self.delta)

    def select(self, index):
        """The one part of that index, as a population of one."""
        shared = ("settled", "noise")
        return Parts(**{field.name: getattr(self, field.name) if field.name in shared else getattr(self, field.name)[index:index + 1]
                        for field in dataclasses.fields(self)})


def settled_share(tau):
    """Share of each step's move that has settled at each decision (eq. 17 with the settled part)."""
    share = np.zeros((DECISIONS, STEPS))
    for decision in range(DECISIONS):
        for step in range(decision):
            elapsed = (decision - step - 1) * PERIOD + SETTLE
            share[decision, step] = 1.0 - math.exp(-elapsed / tau)
    return share


def _branch(parameters, capacitors, cross, delta_switched):
    """Step weights, step constants and delta of one branch, its input gain, the shift that the input
    common mode leaves and the rms of the top-plate reset noise, all in volts at the comparator, from
    its drawn capacitors (dicts of net: parts array, to its own top and to the other one).

    Both tops float in conversion and couple to each other, so a bottom plate that rises by 1 V moves
    them together by the charge balance
        (Ct_p + Cx) dv_p - Cx dv_n = c_p
        -Cx dv_p + (Ct_n + Cx) dv_n = c_n
    with Ct everything from a top to ground, Cx the coupling and c the plate's capacitance to each
    top. The comparator sees dv_n - dv_p.
    """
    total = {side: sum(value for net, value in capacitors.items() if side_of(net) == side)
             + sum(value for net, value in cross.items() if side_of(net) != side)
             + (parameters.parasitic_p if side == "p" else parameters.parasitic_n) for side in "pn"}
    coupling = parameters.coupling
    determinant = (total["p"] + coupling) * (total["n"] + coupling) - coupling ** 2
    vref = parameters.vref

    def difference(charge_p, charge_n):
        rise_p = ((total["n"] + coupling) * charge_p + coupling * charge_n) / determinant
        rise_n = (coupling * charge_p + (total["p"] + coupling) * charge_n) / determinant
        return rise_n - rise_p

    def rise(net):
        if net not in capacitors:
            return 0.0
        own, other = capacitors[net], cross.get(net, 0.0)
        return difference(own, other) if side_of(net) == "p" else difference(other, own)

    # STEPS
    weights_v, constants_v = [], []
    for step in range(1, STEPS + 1):
        # after a 1 the P_L plates rise and the N_H plates fall, after a 0 the P_H plates fall and the N_L plates rise
        up = rise(f"n_h{step}") - rise(f"p_l{step}")
        down = rise(f"n_l{step}") - rise(f"p_h{step}")
        weights_v.append(vref * (up + down) / 2)
        constants_v.append(vref * (up - down) / 2)

    # SAMPLED INPUT
    # The Cs plates fall from VINP and VINN to ground.
    gain = (rise("vs_n") - rise("vs_p")) / 2
    common = -(rise("vs_p") + rise("vs_n")) * COMMON_MODE * vref
    delta_v = vref * (rise("n_dl") - rise("p_dh")) if delta_switched else 0.0 * gain
    # reset noise, kT over the capacitance that the difference of the tops sees
    sampling = np.sqrt(BOLTZMANN * (parameters.temperature + 273.15) * difference(-1.0, 1.0))
    return dict(weights=np.stack(weights_v, axis=-1), constants=np.stack(constants_v, axis=-1), delta=delta_v,
                gain=gain, common=common, sampling=sampling)


def draw(parameters, parts, seed, weight_errors_a=None, weight_errors_b=None, mismatch=True):
    """Parts with every capacitor drawn from the kit's area law and an offset for each comparator.
    Planted weight errors (LSB, one per step or per decision) are added to the analog weights."""
    rng = np.random.default_rng(seed)
    lsb = parameters.lsb_volts()
    gain = parameters.input_gain()
    found = []
    for branch in "ab":
        capacitors, cross = {}, {}
        for net, (value, units) in parameters.capacitors.items():
            spread = UNIT_MISMATCH / math.sqrt(units) if mismatch else 0.0
            scale = 1 + spread * rng.standard_normal(parts)
            capacitors[net] = value * scale
            cross[net] = parameters.cross.get(net, 0.0) * scale
        solved = _branch(parameters, capacitors, cross, branch == "a")
        offset = parameters.offset_sigma_v * rng.standard_normal(parts) if mismatch else np.zeros(parts)
        found.append(dict(weights=solved["weights"] / lsb, constant=solved["constants"] / lsb, delta=solved["delta"] / lsb,
                          gain=solved["gain"] / gain, shift=(solved["common"] + offset) / lsb, sampling=solved["sampling"] / lsb))
    a, b = found
    for planted, branch in ((weight_errors_a, a), (weight_errors_b, b)):
        if planted is not None:
            branch["weights"] = branch["weights"] + np.asarray(planted, float)[:STEPS]
    skew = parameters.skew * rng.choice([-1.0, 1.0], parts)
    return Parts(a["weights"], b["weights"], a["constant"], b["constant"], np.asarray(a["delta"]) * np.ones(parts),
                 a["gain"], b["gain"], a["shift"], b["shift"], a["sampling"], b["sampling"], skew,
                 settled_share(parameters.tau), parameters.noise_v / lsb)


def _search(level, weights_lsb, constants, settled, noise, rng):
    """The twelve decisions of one branch, as signs, for levels of parts x conversions in LSB.

    The DAC level is kept as a running sum of the steps' moves, less what each step has still to settle.
    """
    level = np.asarray(level, dtype=np.float32)
    signs = np.empty((DECISIONS, *level.shape), dtype=np.int8)
    moves = np.zeros((STEPS, *level.shape), dtype=np.float32)
    dac = np.zeros(level.shape, dtype=np.float32)
    weights_lsb = weights_lsb.astype(np.float32)
    constants = constants.astype(np.float32)
    unsettled = 1.0 - settled
    for decision in range(DECISIONS):
        level_now = level - dac
        for step in np.flatnonzero(unsettled[decision, :decision]):
            level_now += np.float32(unsettled[decision, step]) * moves[step]
        if noise:
            level_now += np.float32(noise) * rng.standard_normal(level.shape, dtype=np.float32)
        signs[decision] = 2 * (level_now > 0).view(np.int8) - 1
        if decision < STEPS:
            moves[decision] = signs[decision] * weights_lsb[:, decision, None] + constants[:, decision, None]
            dac += moves[decision]
    return np.ascontiguousarray(np.moveaxis(signs, 0, -1))


def convert_signs(parts, inputs, seed, slope=None, noise=True):
    """Signs of both branches for inputs in LSB (conversions, or parts x conversions). slope (LSB/s, same
    shape) moves A's input by the branch skew."""
    rng = np.random.default_rng(seed)
    inputs = np.broadcast_to(np.asarray(inputs, float), (parts.count, np.shape(inputs)[-1]))
    later = inputs if slope is None else inputs + np.broadcast_to(slope, inputs.shape) * parts.skew[:, None]
    scale = 1.0 if noise else 0.0
    shape = inputs.shape
    level_a = (parts.gain_a[:, None] * later + parts.shift_a[:, None] + parts.delta[:, None]
               + scale * parts.sampling_noise_a[:, None] * rng.standard_normal(shape))
    level_b = (parts.gain_b[:, None] * inputs + parts.shift_b[:, None]
               + scale * parts.sampling_noise_b[:, None] * rng.standard_normal(shape))
    signs_a = _search(level_a, parts.weights_a, parts.constant_a, parts.settled, scale * parts.noise, rng)
    signs_b = _search(level_b, parts.weights_b, parts.constant_b, parts.settled, scale * parts.noise, rng)
    return signs_a, signs_b


def convert(parts, inputs_lsb, seed, slope=None, noise=True):
    """Raw bits (1 = input above the DAC level) of both branches, int8, parts x conversions x 12."""
    signs_a, signs_b = convert_signs(parts, inputs_lsb, seed, slope, noise)
    return ((signs_a + 1) // 2).astype(np.int8), ((signs_b + 1) // 2).astype(np.int8)


# SINE
def sine_amplitude(dbfs):
    return FULL_SCALE_LSB * 10 ** (dbfs / 20)


def sine(conversions, amplitude_dbfs=-1.0, cycles=TEST_BIN, length=TEST_LENGTH, first=0, phase=0.3):
    """Input in LSB at conversions first.. of a sine of cycles per length conversions, and its slope in
    LSB/s."""
    instant = (first + np.arange(conversions)) / RATE
    omega = 2 * math.pi * cycles / length * RATE
    amplitude = sine_amplitude(amplitude_dbfs)
    return amplitude * np.sin(omega * instant + phase), amplitude * omega * np.cos(omega * instant + phase)


# CALIBRATION RECORDS
def sndr(parts, estimate, first, seed):
    """SNDR (dB) of y, before rounding to the 10-bit code, of each part over a coherent record of
    TEST_LENGTH conversions with frozen weights."""
    level, slope = sine(TEST_LENGTH, first=first)
    signs_a, signs_b = convert_signs(parts, level, seed, slope)
    outputs = calibration.output(signs_a, signs_b, estimate)
    return np.array([spectrum.analyse(row, TEST_BIN).sndr_db for row in outputs])


def calibrate_on_sine(parameters, parts=100, seed=1, conversions=200_000, snapshots=(50_000,), checkpoints=(),
                      amplitude_dbfs=-1.0, population=None, fraction_bits=None):
    """Calibrate every part on a -1 dBFS sine, and return the SNDR of each after the given numbers of
    conversions, as {conversions: array}, with 0 for the nominal weights before calibration.
    fraction_bits runs the loop in fixed point (calibration.calibrate)."""
    nominal = weights.load()
    population = population or draw(parameters, parts, seed)
    estimate = calibration.start(nominal, population.count)
    gain = 2 * calibration.nominal_scale(nominal).sum()
    wanted = sorted({0, conversions, *snapshots, *checkpoints})
    results = {}
    done = 0
    for stop in wanted:
        while done < stop:
            size = min(CHUNK, stop - done)
            level, slope = sine(size, amplitude_dbfs, first=done)
            signs_a, signs_b = convert_signs(population, level, seed * 7919 + done, slope)
            calibration.calibrate(signs_a, signs_b, estimate, gain, fraction_bits=fraction_bits)
            done += size
        results[stop] = sndr(population, estimate, done, seed * 7919 + 1 + done)
    return results, estimate, population
