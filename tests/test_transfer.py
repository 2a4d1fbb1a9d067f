"""Ideal transfer"""

import numpy as np
import pytest

from measure.transfer import LSB8, code_error, ideal_code, worst_error


def test_band_centres():
    print("checking band centres")
    assert ideal_code(0.0) == 127
    assert ideal_code(9.375e-3) == 128
    assert ideal_code(18.75e-3) == 129
    assert ideal_code(-9.375e-3) == 126
    assert ideal_code(0.33) == 162


def test_band_edges_belong_to_the_upper_band():
    print("checking exact band edges")
    assert ideal_code(4.6875e-3) == 128
    assert ideal_code(4.6875e-3 - 1e-9) == 127
    assert ideal_code(-4.6875e-3) == 127
    assert ideal_code(-4.6875e-3 - 1e-9) == 126
    assert ideal_code(14.0625e-3) == 129
    assert ideal_code(14.0625e-3 - 1e-9) == 128


def test_negative_inputs_mirror_positive_ones():
    print("checking the sign")
    volts = np.array([0.33, 0.602, 0.0101, 1.0])
    assert list(ideal_code(-volts)) == [92, 63, 126, 20]
    assert np.all(ideal_code(-volts) == 254 - ideal_code(volts))


def test_clamps_at_0_and_254_and_never_gives_255():
    print("checking the ends of the range")
    volts = np.linspace(-1.5, 1.5, 20001)
    codes = ideal_code(volts)
    assert codes.min() == 0 and codes.max() == 254
    assert ideal_code(126.5 * LSB8) == 254
    assert ideal_code(126.5 * LSB8 - 1e-9) == 253
    assert ideal_code(-126.5 * LSB8) == 1
    assert ideal_code(-126.5 * LSB8 - 1e-9) == 0
    assert len(np.unique(codes)) == 255


def test_code_error_removes_the_offset():
    print("checking code errors with an offset")
    errors = code_error([162, 127, 129], [0.34, 0.01, 0.01], offset=0.01)
    assert list(errors) == [0, 0, 2]


def test_worst_error_keeps_its_sign_in_either_order():
    print("checking the worst error")
    assert worst_error([1, -3, 2]) == -3
    assert worst_error([2, -3, 1]) == -3
    assert worst_error([-1, 3]) == 3
    assert worst_error([3, -1]) == 3


def test_bad_inputs_raise():
    print("checking bad inputs")
    with pytest.raises(ValueError):
        ideal_code(float("nan"))
    with pytest.raises(ValueError):
        code_error([127, 128], [0.0])
    with pytest.raises(ValueError):
        code_error([256], [0.0])
    with pytest.raises(ValueError):
        code_error([12.5], [0.0])
    with pytest.raises(ValueError):
        worst_error([])
