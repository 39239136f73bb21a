import pytest

from isebiq import trim
from isebiq.trim import choose_codes, predict


def test_nominal_stays_at_mid_codes():
    fcode, qcode, f0, q = choose_codes(500e3, 5.0)
    assert (fcode, qcode) == (8, 8)
    assert f0 == pytest.approx(500e3) and q == pytest.approx(5.0)


@pytest.mark.parametrize("f0, low, high", [(465e3, 1, 2), (535e3, 15, 15)])
def test_edges_of_ring_all(f0, low, high):
    fcode, _, f0_pred, q_pred = choose_codes(f0, 5.0)
    assert low <= fcode <= high
    assert f0_pred == pytest.approx(500e3, rel=0.01)
    assert q_pred == pytest.approx(5.0, rel=0.02)


def test_frequency_sense():
    # a low f0 wants less C25, so a lower code
    assert choose_codes(480e3, 5.0)[0] < 8 < choose_codes(520e3, 5.0)[0]


def test_q_sense():
    # a high Q wants more Cd, so a higher code
    assert choose_codes(500e3, 4.6)[1] < 8 < choose_codes(500e3, 5.4)[1]


def test_exact_bank_steps():
    up = choose_codes(500e3 * (0.86 / 1.0) ** 0.5, 5.0)[0]
    down = choose_codes(500e3 * (1.0 / 1.14) ** -0.5, 5.0)[0]
    assert (up, down) == (1, 15)


def test_measurement_at_other_codes():
    f0, q = predict(500e3, 5.0, 8, 8, 3, 12)
    fcode, qcode, f0_pred, q_pred = choose_codes(f0, q, fcode=3, qcode=12)
    assert (fcode, qcode) == (8, 8)
    assert f0_pred == pytest.approx(500e3, rel=1e-9)


def test_bank_scaling():
    # f0 goes as 1 / sqrt(C25), Q as 1 / Cd
    f0, _ = predict(500e3, 5.0, 8, 8, 15, 8)
    assert f0 == pytest.approx(500e3 / 1.14 ** 0.5, rel=0.01)
    _, q = predict(500e3, 5.0, 8, 8, 8, 0)
    assert q == pytest.approx(5.0 / 0.84, rel=0.01)


@pytest.mark.parametrize("errors, best", [
    ([abs(k - 5) for k in range(16)], 5),
    ([abs(k - 11) for k in range(16)], 11),
    ([abs(k - 7.5) for k in range(16)], 8),
    ([abs(k - 8.5) for k in range(16)], 8),
])
def test_best_code_and_ties(errors, best):
    assert trim._best(errors) == best


@pytest.mark.parametrize("args", [
    (float("nan"), 5.0), (500e3, float("inf")), (-500e3, 5.0), (500e3, 0.0),
    (500e3, 5.0, 16, 8), (500e3, 5.0, 8, -1),
])
def test_bad_input_raises(args):
    with pytest.raises(ValueError):
        choose_codes(*args)
