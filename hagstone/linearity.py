def codes_seen(codes):
    return len(set(codes))


def backsteps(codes):
    """Code decreases on a rising ramp: every sample below its predecessor counts."""
    return sum(1 for before, after in zip(codes, codes[1:]) if after < before)


def _peak_residual(levels, step):
    residual = [level - index * step for index, level in enumerate(levels)]
    return (max(residual) - min(residual)) / 2, (max(residual) + min(residual)) / 2


def fit_step(levels):
    """Step and offset of the straight line that minimizes the peak INL."""
    if len(levels) < 3:
        raise ValueError("at least three transition levels are needed")
    if any(after <= before for before, after in zip(levels, levels[1:])):
        raise ValueError("transition levels must rise")
    endpoint = (levels[-1] - levels[0]) / (len(levels) - 1)
    low, high = 0.0, 2 * endpoint
    for _ in range(200):
        first = low + (high - low) / 3
        second = high - (high - low) / 3
        if _peak_residual(levels, first)[0] < _peak_residual(levels, second)[0]:
            high = second
        else:
            low = first
    step = (low + high) / 2
    return step, _peak_residual(levels, step)[1]


def dnl_inl(levels):
    """DNL and INL in LSB from transition levels, with the step fitted to minimize peak INL."""
    step, offset = fit_step(levels)
    dnl = [(after - before) / step - 1 for before, after in zip(levels, levels[1:])]
    inl = [(level - offset - index * step) / step for index, level in enumerate(levels)]
    return dnl, inl


def peak(values):
    return max(abs(value) for value in values)


def levels_from_counts(counts):
    """Transition levels, in samples of a linear ramp, from the code density of that ramp.

    Level k is the number of samples below code k, so the end codes may hold any number of samples,
    while every inner code must be seen.
    """
    counts = [int(count) for count in counts]
    if len(counts) < 4:
        raise ValueError("at least four codes are needed")
    if any(count < 0 for count in counts):
        raise ValueError("a code count is negative")
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    missing = [code for code, count in enumerate(counts[1:-1], start=1) if count == 0]
    if missing:
        raise ValueError(f"codes {missing} are missing")
    levels = []
    below = 0
    for count in counts[:-1]:
        below += count
        levels.append(float(below))
    return levels
