import math

import pytest

from bazinj import trim as trim_module
from bazinj.codes import LSB
from bazinj.trim import WINDOW, choose, trim


def segment_codes(inputs, gain):
    """Codes of a converter whose CI steps inside each 32-code CDAC segment are scaled by gain."""
    result = []
    for value in inputs:
        x = value / LSB
        centre = math.floor(x / 32) * 32 + 16
        result.append(min(255, max(0, math.floor((x - centre) / gain) + centre + 128)))
    return result


def synthetic(gain_at_8, noise_free=True):
    """Converter whose CI gain follows the trim code as 0.75 + code/30 of nominal."""
    nominal = gain_at_8 / (0.75 + 8 / 30)
    calls = []

    def convert(inputs, code):
        gain = nominal * (0.75 + code / 30)
        calls.append(code)
        return segment_codes(inputs, gain)

    return convert, nominal, calls


def rule_code(nominal):
    """The code the trim rule asks for, from the true gains."""
    residuals = {code: nominal * (0.75 + code / 30) - 1 for code in range(16)}
    inside = [code for code, error in residuals.items() if WINDOW[0] <= error <= WINDOW[1]]
    assert inside
    centre = sum(WINDOW) / 2
    return min(inside, key=lambda code: abs(residuals[code] - centre))


@pytest.mark.parametrize("gain_at_8", [0.84, 0.93, 1.0, 1.07, 1.16])
def test_trim_picks_rule_code(gain_at_8):
    convert, nominal, calls = synthetic(gain_at_8)
    result = trim(convert)
    assert result.code == rule_code(nominal)
    assert result.gains[8] == pytest.approx(gain_at_8, abs=0.004)
    assert result.conversions == 24
    assert WINDOW[0] <= result.residual <= WINDOW[1]


def test_untrimmed_error_counts_code_8_only():
    convert, _, _ = synthetic(1.16)
    result = trim(convert)
    assert result.untrimmed_error >= 2
    convert, _, _ = synthetic(1.0)
    assert trim(convert).untrimmed_error == 0


def test_choose_in_both_orders():
    assert choose({8: 0.9, 12: 1.02}) == choose({12: 1.02, 8: 0.9})
    assert choose({8: 1.1, 4: 0.97}) == choose({4: 0.97, 8: 1.1})


def test_choose_rejects_garbled_gains():
    with pytest.raises(ValueError):
        choose({8: 1.0})
    with pytest.raises(ValueError):
        choose({8: 1.0, 12: 0.9})


def test_trim_rejects_short_answers():
    def convert(inputs, code):
        return [128]

    with pytest.raises(RuntimeError):
        trim(convert)


def test_majority_vote_with_repeats():
    convert, nominal, _ = synthetic(0.95)
    result = trim(convert, repeats=5)
    assert result.code == rule_code(nominal)
    assert result.conversions == 24 * 5
    assert trim_module.STEPS == 7
    assert trim_module.NARROW_STEPS == 5


def steep(gain_at_8, step):
    """Converter whose trim step is not the nominal 1/30, so the narrow bracket misses."""
    calls = []

    def convert(inputs, code):
        gain = gain_at_8 * (1 + step * (code - 8))
        calls.append(code)
        return segment_codes(inputs, gain)

    return convert, calls


@pytest.mark.parametrize("gain_at_8, step", [(0.9, 2 / 30), (1.1, 2 / 30), (0.9, 0.3 / 30)])
def test_second_code_falls_back_when_the_bracket_misses(gain_at_8, step):
    convert, calls = steep(gain_at_8, step)
    result = trim(convert)
    other = 12 if gain_at_8 < 1 else 4
    assert result.gains[other] == pytest.approx(gain_at_8 * (1 + step * (other - 8)), abs=0.004)
    assert result.conversions == 14 + 10 + 14


def test_second_code_in_narrow_bracket():
    convert, calls = steep(0.9, 1.1 / 30)
    result = trim(convert)
    assert result.gains[12] == pytest.approx(0.9 * (1 + 4.4 / 30), abs=0.004)
    assert result.conversions == 24
