"""Trim code choice from one ring-down."""

import numpy as np

CODES = range(16)
FS = 8e6


def bank_ratio(code):
    if code not in CODES:
        raise ValueError(f"trim code {code!r} outside 0..15")
    return 0.84 + 0.02 * code


def _poles_to_coefficients(f0_hz, q, fs):
    # invert z^2 - (2 - d - k1 k2) z + (1 - d) from the measured pole
    magnitude = 2 * np.pi * f0_hz
    sigma = -magnitude / (2 * q)
    omega = np.sqrt(magnitude**2 - sigma**2)
    z = np.exp(complex(sigma, omega) / fs)
    d = 1 - abs(z) ** 2
    return d, 2 - d - 2 * z.real


def _coefficients_to_poles(d, loop, fs):
    radius = np.sqrt(1 - d)
    cosine = (2 - d - loop) / (2 * radius)
    if not (0 < d < 1 and abs(cosine) < 1):
        raise ValueError(f"predicted biquad has no ringing pole (d = {d:.4g}, k1 k2 = {loop:.4g})")
    s = fs * np.log(radius * np.exp(1j * np.arccos(cosine)))
    return abs(s) / (2 * np.pi), abs(s) / (-2 * s.real)


def predict(f0_hz, q, fcode, qcode, new_fcode, new_qcode, fs=FS):
    """f0 and Q expected at (new_fcode, new_qcode) from a measurement at (fcode, qcode).

    fcode scales C25 of int_lp, so k2 goes as 1/r_f. qcode scales Cd, so d goes
    as r_q. The pole equation is solved exactly, so the small shift of f0 with
    qcode (about 0.04 % a step, against Q) is carried too.
    """
    d, loop = _poles_to_coefficients(f0_hz, q, fs)
    d *= bank_ratio(new_qcode) / bank_ratio(qcode)
    loop *= bank_ratio(fcode) / bank_ratio(new_fcode)
    return _coefficients_to_poles(d, loop, fs)


def _best(errors):
    # ties go to the code nearer 8
    return min(CODES, key=lambda k: (round(errors[k], 12), abs(k - 8)))


def choose_codes(f0_hz, q, fcode=8, qcode=8, f_target=500e3, q_target=5.0, fs=FS):
    for name, value in (("f0", f0_hz), ("q", q), ("f_target", f_target),
                        ("q_target", q_target), ("fs", fs)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, got {value!r}")
    if q <= 0.5:
        raise ValueError(f"q = {q} has no ringing pole")
    bank_ratio(fcode)
    bank_ratio(qcode)

    # fcode for f0, then qcode for Q, then fcode again at that qcode
    new_qcode = qcode
    for _ in range(2):
        f_errors = [abs(predict(f0_hz, q, fcode, qcode, k, new_qcode, fs)[0] - f_target) / f_target
                    for k in CODES]
        new_fcode = _best(f_errors)
        q_errors = [abs(predict(f0_hz, q, fcode, qcode, new_fcode, m, fs)[1] - q_target) / q_target
                    for m in CODES]
        new_qcode = _best(q_errors)

    f0_pred, q_pred = predict(f0_hz, q, fcode, qcode, new_fcode, new_qcode, fs)
    return new_fcode, new_qcode, f0_pred, q_pred
