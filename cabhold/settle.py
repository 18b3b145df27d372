"""Start-up settling count"""


class SettleError(ValueError):
    pass


def cycles_to_valid(samples, tolerance, tail=3):
    """Number of the first edge (from 1) whose sample and every later one are valid

    Valid means within tolerance of the settled value, the last sample. The last
    `tail` samples must agree, or the run never settled and no count is given.
    """
    if len(samples) < tail + 1:
        raise SettleError(f"{len(samples)} samples; at least {tail + 1} needed")
    settled = samples[-1]
    if any(abs(value - settled) > tolerance for value in samples[-tail:]):
        raise SettleError("the last samples do not agree: the held output never settled")
    last_bad = -1
    for index, value in enumerate(samples):
        if abs(value - settled) > tolerance:
            last_bad = index
    return last_bad + 2
