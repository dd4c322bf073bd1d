"""Split-delta LMS calibration of both branches' weights, as the firmware runs it.

The updates follow eqs. 14 to 16 of "Split-delta background calibration for SAR ADCs" (Section III),
on decisions of +1 and -1, except that the delta estimate moves by plus mu times epsilon: eq. 16 as
printed moves it away from the error. Arrays carry a leading axis of parts (mismatch draws), so one
loop over the conversions calibrates every part at once.
"""
import dataclasses

import numpy as np

DECISIONS = 12
MU_WEIGHT = 2.0**-10
MU_DELTA = 2.0**-12

# A record is the block of conversions that the firmware buffers before it updates. Only records whose
# branch B codes span at least half of full scale teach the loop, because on a steady input the same
# few decisions toggle and the loop would learn a false step.
RECORD = 1024
MIN_SPAN_LSB = 512.0


@dataclasses.dataclass
class Estimate:
    """Digital weights of A and B (parts x 12, last decision's weight included) and delta (parts)."""
    weights_a: np.ndarray
    weights_b: np.ndarray
    delta: np.ndarray

    @property
    def parts(self):
        return len(self.delta)

    def copy(self):
        return Estimate(self.weights_a.copy(), self.weights_b.copy(), self.delta.copy())


def nominal_scale(nominal):
    """The twelve nominal weights of one branch, first decision first."""
    return np.append(np.asarray(nominal["steps"], float), nominal["last"])


def start(nominal, parts=1, delta=None):
    """Every part starts from the nominal weights, and from the nominal delta unless one is given."""
    scale = nominal_scale(nominal)
    first = nominal["delta"] if delta is None else delta
    return Estimate(np.tile(scale, (parts, 1)), np.tile(scale, (parts, 1)), np.full(parts, float(first)))


def signs(bits):
    """Raw decisions (1 = input above the DAC level) as int8 +1 and -1."""
    bits = np.asarray(bits)
    if bits.shape[-1] != DECISIONS or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"decisions must be 0 or 1 in rows of {DECISIONS}")
    return (2 * bits.astype(np.int8) - 1).astype(np.int8)


def codes(signs_branch, weights):
    """Branch codes in LSB: signs (parts x conversions x 12) against weights (parts x 12)."""
    return np.einsum("pnk,pk->pn", signs_branch, weights, dtype=float)


def output(signs_a, signs_b, estimate):
    """(X_A - delta + X_B) / 2 of every conversion (parts x conversions)."""
    return (codes(signs_a, estimate.weights_a) - estimate.delta[:, None] + codes(signs_b, estimate.weights_b)) / 2


def at_range_end(signs_branch):
    """True where a branch decided the same way twelve times, so its code is at an end of its range."""
    return np.abs(signs_branch.sum(axis=-1, dtype=np.int16)) == DECISIONS


def anchor(weights, delta, gain, fraction_bits=None):
    """Scale the weights (parts x 24) and delta in place so that each part's weights sum to gain."""
    factor = gain / weights.sum(axis=1)
    weights *= factor[:, None]
    delta *= factor
    if fraction_bits is not None:
        weights[:] = fixed(weights, fraction_bits)
        delta[:] = fixed(delta, fraction_bits)


def fixed(values, fraction_bits):
    """Values rounded to the nearest multiple of 2^-fraction_bits, as a firmware register holds them."""
    step = 2.0**fraction_bits
    return np.round(np.asarray(values) * step) / step


def calibrate(signs_a, signs_b, estimate, gain=None, mu_weight=MU_WEIGHT, mu_delta=MU_DELTA,
              record=RECORD, min_span=MIN_SPAN_LSB, fraction_bits=None):
    """Run the updates over the conversions (parts x conversions x 12 signs) in place, and count them.

    An update is skipped where either branch is at an end of its range, because a saturated branch
    drags every weight, and in a record whose B codes span less than min_span. After each update
    all weights and delta are scaled by one factor that holds the sum of both branches' weights at
    gain, because nothing else fixes the loop's gain and it would drift toward zero.
    With fraction_bits, the weights, delta and every update are rounded to that many fractional bits,
    as a fixed-point firmware loop holds them. Epsilon is then exact, being a sum of such weights.
    Returns the number of updates applied to each part.
    """
    signs_a = np.asarray(signs_a, dtype=np.int8)
    signs_b = np.asarray(signs_b, dtype=np.int8)
    if signs_a.shape != signs_b.shape or signs_a.ndim != 3 or signs_a.shape[0] != estimate.parts:
        raise ValueError("decisions must be parts x conversions x 12 for both branches and match the estimate")
    if gain is None:
        gain = estimate.weights_a.sum(axis=1) + estimate.weights_b.sum(axis=1)
    gain = np.broadcast_to(np.asarray(gain, float), (estimate.parts,)).copy()
    applied = np.zeros(estimate.parts, dtype=np.int64)

    # Both branches in one row of 24, B's signs negated, so that eqs. 14 and 15 are one update.
    weights = np.hstack([estimate.weights_a, estimate.weights_b])
    delta = estimate.delta.copy()
    if fraction_bits is not None:
        weights = fixed(weights, fraction_bits)
        delta = fixed(delta, fraction_bits)

    for first in range(0, signs_a.shape[1], record):
        part_a = signs_a[:, first:first + record]
        part_b = signs_b[:, first:first + record]
        levels = codes(part_b, weights[:, DECISIONS:])
        busy = levels.max(axis=1) - levels.min(axis=1) >= min_span
        allowed = busy[:, None] & ~at_range_end(part_a) & ~at_range_end(part_b)
        applied += allowed.sum(axis=1)
        if not allowed.any():
            continue
        rows = np.ascontiguousarray(np.concatenate([part_a, -part_b], axis=2).transpose(1, 0, 2), dtype=float)
        enabled = np.ascontiguousarray(allowed.T, dtype=float)

        for index in np.flatnonzero(enabled.any(axis=1)):
            signs = rows[index]
            error = np.einsum("pk,pk->p", signs, weights) - delta
            error *= enabled[index]

            # eqs. 14 and 15, and 16 with the gradient's sign
            if fraction_bits is None:
                weights -= mu_weight * error[:, None] * signs
                delta += mu_delta * error
                anchor(weights, delta, gain)
            else:
                weights -= fixed(mu_weight * error[:, None] * signs, fraction_bits)
                delta += fixed(mu_delta * error, fraction_bits)
                anchor(weights, delta, gain, fraction_bits)

    estimate.weights_a[:] = weights[:, :DECISIONS]
    estimate.weights_b[:] = weights[:, DECISIONS:]
    estimate.delta[:] = delta
    return applied
