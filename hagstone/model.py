"""Parameters of the converter model from the block runs of model_linearity."""

import numpy as np

# comparators on one T/H in the offset search; 1 to 4 are the drawn slice
GROUPS = ([1, 2, 3, 4, 5, 6, 7, 8], [9, 10, 11, 12, 13, 14, 15, 16], [17, 18, 19, 20, 21, 22, 23, 24],
          [25, 26, 27, 28, 29, 30, 31])


def fit_gain(inputs, held):
    """Slope of the held difference against the T/H input, least squares with an offset."""
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(inputs) != len(held) or len(inputs) < 3:
        raise ValueError("at least three input and held pairs are needed")
    if np.ptp(inputs) <= 0:
        raise ValueError("the inputs do not vary")
    slope, _ = np.polyfit(inputs, held, 1)
    return float(slope)


def systematic_offsets(offsets):
    """One offset for each comparator 1 to 31, the mean where a comparator was measured more than once."""
    result = []
    for k in range(1, 32):
        values = offsets.get(k)
        if not values:
            raise ValueError(f"no offset for comparator {k}")
        result.append(float(np.mean(values)))
    return result


def random_sigma(seeded, systematic):
    """Sample sigma of the seeded offsets less their comparator's systematic offset."""
    differences = []
    for k, values in seeded.items():
        differences += [value - systematic[k - 1] for value in values]
    if len(differences) < 62:
        raise ValueError(f"{len(differences)} offsets are too few for the random sigma (at least 62)")
    return float(np.std(differences, ddof=1)), len(differences)


def percentile_95(values):
    """95th percentile, interpolated between the two nearest ranks."""
    values = np.asarray(values, dtype=float)
    if len(values) < 20:
        raise ValueError(f"{len(values)} values are too few for a 95th percentile")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    return float(np.percentile(values, 95))
