"""Production trim of the CI DAC gain against the CDAC, from tester inputs only.

Two code transitions near the ends of the segment above mid-scale (input 0 to 32 LSB) are found by
bisection at two trim codes. Their spacing is 24 CI LSB, so it gives the CI gain at each code; the
gain is interpolated over the sixteen codes, and the code whose residual error lies in the window
is chosen.
"""

from dataclasses import dataclass

from bazinj.codes import LSB, ideal_code

SEGMENT_CENTRE = 16.0             # LSB, centre of the segment above mid-scale
SPAN_CODES = 12                   # transitions 12 CI LSB either side of the centre
LOW_CODE = 128 + 16 - SPAN_CODES  # lowest code above the lower transition (132)
HIGH_CODE = 128 + 16 + SPAN_CODES # lowest code above the upper transition (156)
GAIN_RANGE = (0.7, 1.3)           # CI gain the bisection brackets cover
STEPS = 7

# The second code's transitions are predicted from the first code's gain and the nominal trim law,
# and bisected in a narrow bracket to the same resolution in fewer steps. A bracket that misses
# (a trim step off by half or more) is caught at its edge, and the full search is run instead.
NARROW_HALF_WIDTH = 0.8           # LSB either side of the predicted transition
NARROW_STEPS = 5
UNTRIMMED = 8
WINDOW = (-0.011, 0.022)          # accepted residual gain error


@dataclass
class TrimResult:
    code: int
    gains: dict                   # measured CI gain by trim code
    residual: float               # interpolated gain error at the chosen code
    untrimmed_error: int          # largest code error of the conversions at code 8
    conversions: int


def _bracket(target):
    """Inputs in LSB between which the transition into target lies, for any gain in GAIN_RANGE."""
    sign = -1 if target == LOW_CODE else 1
    ends = [SEGMENT_CENTRE + sign * gain * SPAN_CODES for gain in GAIN_RANGE]
    return [min(ends), max(ends)]


def _trim_law(code):
    """Nominal CI gain against the trim code: 0.75 to 1.25 of nominal in steps of 1/30."""
    return 0.75 + code / 30


def _bisect(convert, trim, brackets, steps, repeats, record):
    """Final bracket, in LSB of input, of each target code's transition, the targets bisected side by side."""
    brackets = {target: list(bracket) for target, bracket in brackets.items()}
    targets = list(brackets)
    for _ in range(steps):
        middles = {target: sum(bracket) / 2 for target, bracket in brackets.items()}
        inputs = [middles[target] * LSB for target in targets for _ in range(repeats)]
        codes = convert(inputs, trim)
        if len(codes) != len(inputs):
            raise RuntimeError(f"converter gave {len(codes)} codes for {len(inputs)} inputs")
        record(trim, inputs, codes)
        for index, target in enumerate(targets):
            votes = codes[index * repeats:(index + 1) * repeats]
            reached = sum(code >= target for code in votes) * 2 > len(votes)
            brackets[target][1 if reached else 0] = middles[target]
    return brackets


def measure_gain(convert, trim, repeats=1, record=lambda *args: None, expected=None):
    """CI gain at a trim code from the spacing of two transitions; expected narrows the search."""
    targets = [LOW_CODE, HIGH_CODE]
    full = {target: _bracket(target) for target in targets}
    found = None
    if expected is not None:
        sign = {LOW_CODE: -1, HIGH_CODE: 1}
        narrow = {target: [SEGMENT_CENTRE + sign[target] * expected * SPAN_CODES - NARROW_HALF_WIDTH,
                           SEGMENT_CENTRE + sign[target] * expected * SPAN_CODES + NARROW_HALF_WIDTH]
                  for target in targets}
        found = _bisect(convert, trim, narrow, NARROW_STEPS, repeats, record)
        if any(found[target][0] == narrow[target][0] or found[target][1] == narrow[target][1]
               for target in targets):
            found = None
    if found is None:
        found = _bisect(convert, trim, full, STEPS, repeats, record)
    middle = {target: sum(bracket) / 2 for target, bracket in found.items()}
    return (middle[HIGH_CODE] - middle[LOW_CODE]) / (HIGH_CODE - LOW_CODE)


def choose(gains):
    """Trim code from the measured gains at two codes, by linear interpolation over the sixteen."""
    if len(gains) != 2:
        raise ValueError(f"need gains at two codes, got {gains!r}")
    (code_a, gain_a), (code_b, gain_b) = sorted(gains.items())
    slope = (gain_b - gain_a) / (code_b - code_a)
    if slope <= 0:
        raise ValueError(f"CI gain does not rise with the trim code: {gains!r}")
    residuals = {code: gain_a + slope * (code - code_a) - 1 for code in range(16)}
    inside = [code for code, error in residuals.items() if WINDOW[0] <= error <= WINDOW[1]]
    centre = sum(WINDOW) / 2
    pool = inside or list(residuals)
    code = min(pool, key=lambda code: (abs(residuals[code] - centre), code))
    return code, residuals[code]


def trim(convert, repeats=1):
    """Runs the trim on a converter: convert(inputs in volts, trim code) gives one code per input.

    The transistor runs are noiseless and use one conversion per bisection step. On the tester, and
    in the model with comparator noise on, each step takes the majority of about 25 conversions.
    """
    conversions = []

    def record(code, inputs, codes):
        conversions.extend((code, value, result) for value, result in zip(inputs, codes))

    gains = {UNTRIMMED: measure_gain(convert, UNTRIMMED, repeats, record)}
    other = UNTRIMMED - 4 if gains[UNTRIMMED] > 1 else UNTRIMMED + 4
    expected = gains[UNTRIMMED] * _trim_law(other) / _trim_law(UNTRIMMED)
    gains[other] = measure_gain(convert, other, repeats, record, expected)
    code, residual = choose(gains)
    untrimmed = max(abs(result - ideal_code(value)) for trim_code, value, result in conversions
                    if trim_code == UNTRIMMED)
    return TrimResult(code, gains, residual, untrimmed, len(conversions))
