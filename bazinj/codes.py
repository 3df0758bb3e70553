"""Ideal codes, redundancy correction and error figures."""

import math

FULL_SCALE = 2.4                  # V, differential peak to peak
LSB = FULL_SCALE / 256            # 9.375 mV
WEIGHTS = (64, 32, 16, 8, 4, 4, 2, 1)
DC_INPUTS = tuple(-1.08 + 0.144 * k for k in range(16))


def ideal_code(differential):
    """Code of an ideal converter for a differential input in volts (offset binary, 0 is -FS)."""
    if not math.isfinite(differential):
        raise ValueError(f"input {differential!r} is not a number")
    return min(255, max(0, math.floor(differential / LSB + 128)))


def corrected_code(decisions):
    """Output code from the nine decisions d1..d9, each 1 when vinp was the higher side."""
    if len(decisions) != 9 or any(bit not in (0, 1) for bit in decisions):
        raise ValueError(f"need nine decisions of 0 or 1, got {decisions!r}")
    signs = [1 if bit else -1 for bit in decisions]
    code = 128 + sum(sign * weight for sign, weight in zip(signs, WEIGHTS)) + (signs[8] - 1) // 2
    return min(255, max(0, code))


def code_errors(codes, inputs):
    """Signed code error of each conversion against the ideal code of its input."""
    if len(codes) != len(inputs) or not codes:
        raise ValueError(f"{len(codes)} codes for {len(inputs)} inputs")
    return [code - ideal_code(value) for code, value in zip(codes, inputs)]


def worst(errors):
    """Largest error magnitude, keeping its sign out of the way of the limit."""
    if not errors:
        raise ValueError("no errors to judge")
    return max(abs(error) for error in errors)


def error_interval(code, differential):
    """Input-referred error, in LSB, that a code allows for its input: an ideal converter fed with
    the input plus any error in [low, high) gives that code. The end codes are open on their outer side."""
    if not 0 <= code <= 255 or int(code) != code:
        raise ValueError(f"code {code!r} outside 0..255")
    if not math.isfinite(differential):
        raise ValueError(f"input {differential!r} is not a number")
    position = differential / LSB + 128
    low = code - position if code > 0 else -math.inf
    high = code + 1 - position if code < 255 else math.inf
    return low, high


def error_bounds(codes, inputs):
    """Lowest and highest input-referred error that the codes allow, over all inputs."""
    if len(codes) != len(inputs) or not codes:
        raise ValueError(f"{len(codes)} codes for {len(inputs)} inputs")
    intervals = [error_interval(code, value) for code, value in zip(codes, inputs)]
    return min(low for low, _ in intervals), max(high for _, high in intervals)
