import math

import pytest

from bazinj.codes import (LSB, WEIGHTS, code_errors, corrected_code, error_bounds, error_interval, ideal_code,
                          worst)


def ideal_sar_decisions(x_lsb, ci_gain=1.0):
    """Decisions of a noiseless converter with the plan's sequence, for an input in LSB."""
    residue = x_lsb
    decisions = []
    for step, weight in enumerate(WEIGHTS):
        bit = 1 if residue > 0 else 0
        decisions.append(bit)
        scale = ci_gain if step >= 3 else 1.0
        residue -= (1 if bit else -1) * weight * scale
    decisions.append(1 if residue > 0 else 0)
    return decisions


def test_ideal_code_known_values():
    assert LSB == pytest.approx(9.375e-3)
    assert ideal_code(0.0) == 128
    assert ideal_code(0.3 * LSB) == 128
    assert ideal_code(-0.3 * LSB) == 127
    assert ideal_code(0.5) == 181
    assert ideal_code(1.08) == 243
    assert ideal_code(-1.08) == 12
    assert ideal_code(5.0) == 255
    assert ideal_code(-5.0) == 0


def test_correction_known_vectors():
    assert corrected_code([1, 0, 0, 0, 0, 0, 0, 0, 0]) == 124
    assert corrected_code([0, 1, 1, 1, 1, 1, 1, 1, 1]) == 131
    assert corrected_code([1] * 9) == 255
    assert corrected_code([0] * 9) == 0


@pytest.mark.parametrize("x_lsb", [0.01, 0.3, -0.3, 115.2, -115.2, 3.7, -64.5, 31.9, 96.2])
def test_correction_gives_floor(x_lsb):
    assert corrected_code(ideal_sar_decisions(x_lsb)) == math.floor(x_lsb + 128)


def test_redundancy_covers_low_ci_gain():
    for x_lsb in [17.4, 40.2, -70.6, 100.1]:
        code = corrected_code(ideal_sar_decisions(x_lsb, ci_gain=0.9))
        assert abs(code - math.floor(x_lsb + 128)) <= 2


def test_correction_rejects_garbled_decisions():
    with pytest.raises(ValueError):
        corrected_code([1, 0, 1])
    with pytest.raises(ValueError):
        corrected_code([1, 0, 1, 0, 1, 0, 1, 0, 2])


def test_ideal_code_rejects_nan():
    with pytest.raises(ValueError):
        ideal_code(float("nan"))


def test_worst_in_both_orders():
    assert worst([1, -3]) == 3
    assert worst([-3, 1]) == 3
    assert worst([2, -1]) == 2
    assert worst([-1, 2]) == 2


def test_code_errors_sign_and_length():
    assert code_errors([130, 126], [0.0, 0.0]) == [2, -2]
    with pytest.raises(ValueError):
        code_errors([128], [0.0, 0.1])
    with pytest.raises(ValueError):
        worst([])


def test_error_interval_known_answer():
    low, high = error_interval(138, 10.3 * LSB)
    assert (low, high) == (pytest.approx(-0.3), pytest.approx(0.7))
    low, high = error_interval(139, 10.3 * LSB)
    assert (low, high) == (pytest.approx(0.7), pytest.approx(1.7))
    low, high = error_interval(137, 10.3 * LSB)
    assert (low, high) == (pytest.approx(-1.3), pytest.approx(-0.3))


def test_error_interval_open_at_the_end_codes():
    assert error_interval(0, -130 * LSB) == (-math.inf, pytest.approx(3.0))
    assert error_interval(255, 130 * LSB) == (pytest.approx(-3.0), math.inf)


def test_error_bounds_in_both_orders():
    codes, inputs = [139, 137], [10.3 * LSB, -20.6 * LSB]
    # 139 at 138.3 allows 0.7 to 1.7, 137 at 107.4 allows 29.6 to 30.6
    assert error_bounds(codes, inputs) == (pytest.approx(0.7), pytest.approx(30.6))
    assert error_bounds(codes[::-1], inputs[::-1]) == (pytest.approx(0.7), pytest.approx(30.6))
    # 138 at 138.3 allows -0.3 to 0.7, 116 at 117.4 allows -1.4 to -0.4
    codes, inputs = [138, 116], [10.3 * LSB, -10.6 * LSB]
    assert error_bounds(codes, inputs) == (pytest.approx(-1.4), pytest.approx(0.7))
    assert error_bounds(codes[::-1], inputs[::-1]) == (pytest.approx(-1.4), pytest.approx(0.7))


def test_error_interval_rejects_garbled_input():
    with pytest.raises(ValueError):
        error_interval(256, 0.0)
    with pytest.raises(ValueError):
        error_interval(128, float("nan"))
    with pytest.raises(ValueError):
        error_bounds([128], [0.0, 0.1])
    with pytest.raises(ValueError):
        error_bounds([], [])
