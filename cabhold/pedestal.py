"""Pedestal trim arithmetic"""

CODE_LIMIT = 15
CODE_PROBE = 8


class TrimError(ValueError):
    pass


def unit_step(pedestal_zero_mv, pedestal_probe_mv, probe_code=CODE_PROBE):
    """Signed step of one trim unit on the differential pedestal, from two codes"""
    if probe_code == 0:
        raise TrimError("the probe code must not be 0")
    return (pedestal_probe_mv - pedestal_zero_mv) / probe_code


def trim_code(pedestal_mv, step_mv, minimum_step_mv=0.05):
    """Signed code that cancels the pedestal, clamped to the trim range"""
    if step_mv < minimum_step_mv:
        raise TrimError(f"trim step {step_mv:.4f} mV is below {minimum_step_mv} mV: the array does not move the pedestal the right way")
    code = round(-pedestal_mv / step_mv)
    return max(-CODE_LIMIT, min(CODE_LIMIT, code))


def trim_pins(code):
    """Levels of trim4..trim0 for a signed code (trim4 set steps side N)"""
    if not -CODE_LIMIT <= code <= CODE_LIMIT:
        raise TrimError(f"code {code} outside +-{CODE_LIMIT}")
    magnitude = abs(code)
    return {
        "trim4": 1 if code < 0 else 0,
        "trim3": (magnitude >> 3) & 1,
        "trim2": (magnitude >> 2) & 1,
        "trim1": (magnitude >> 1) & 1,
        "trim0": magnitude & 1,
    }
