import numpy as np
import pytest

from isebiq import noise

FS = 8e6
PLAN = (noise.D, noise.K1, noise.K2)


def test_white_through_unit_gain():
    variance = noise.inband_variance(2.0, lambda x: np.ones_like(x), FS, 450e3, 550e3)
    assert variance == pytest.approx(2.0 * 2 * 100e3 / FS, rel=1e-12)


def test_first_order_closed_form():
    a = 0.9

    def magnitude(x):
        return 1 / np.abs(1 - a * np.exp(-2j * np.pi * x))

    def primitive(w):
        return 2 / (1 - a * a) * np.arctan((1 + a) / (1 - a) * np.tan(w / 2))

    lo, hi = 100e3, 900e3
    exact = (primitive(2 * np.pi * hi / FS) - primitive(2 * np.pi * lo / FS)) / np.pi
    assert noise.inband_variance(1.0, magnitude, FS, lo, hi) == pytest.approx(exact, rel=1e-4)


def periodogram_inband(sequence, lo, hi):
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 / sequence.size
    f = np.fft.rfftfreq(sequence.size, 1 / FS)
    band = (f >= lo) & (f <= hi)
    return 2 * np.sum(spectrum[band]) / sequence.size


@pytest.mark.parametrize("source", ["bp", "lp"])
def test_monte_carlo_biquad(source):
    count = 1 << 17
    e = 1e-3 * np.random.default_rng(11).standard_normal(count)
    b, l_half = np.zeros(count), 0.0
    for n in range(1, count):
        b[n] = (1 - noise.D) * b[n - 1] + noise.K1 * l_half + (e[n] if source == "bp" else 0)
        l_half = l_half - noise.K2 * b[n] + (e[n] if source == "lp" else 0)
    from_bp, from_lp = noise.biquad_transfers(*PLAN)
    transfer = from_bp if source == "bp" else from_lp
    expected = noise.inband_variance(1e-6, transfer, FS, 450e3, 550e3)
    assert periodogram_inband(b[1000:], 450e3, 550e3) == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("source", ["bp", "lp"])
def test_monte_carlo_frozen_output_noise(source):
    # the state integrates branch charges; Cd, Cf2 and Cf1 sample the outputs, which carry the noise m
    count = 1 << 17
    m = 1e-3 * np.random.default_rng(12).standard_normal(count)
    state, l_state, b_read, l_read = 0.0, 0.0, np.zeros(count), 0.0
    for n in range(1, count):
        state = state - noise.D * b_read[n - 1] + noise.K1 * l_read
        b_read[n] = state + (m[n] if source == "bp" else 0)
        l_state = l_state - noise.K2 * b_read[n]
        l_read = l_state + (m[n] if source == "lp" else 0)
    at_bp, at_lp = noise.read_transfers(*PLAN)
    transfer = at_bp if source == "bp" else at_lp
    expected = noise.inband_variance(1e-6, transfer, FS, 450e3, 550e3)
    assert periodogram_inband(b_read[1000:], 450e3, 550e3) == pytest.approx(expected, rel=0.1)


def test_frozen_noise_is_weaker_than_state_noise():
    from_bp, _ = noise.biquad_transfers(*PLAN)
    at_bp, _ = noise.read_transfers(*PLAN)
    assert at_bp(500e3 / FS) == pytest.approx(from_bp(500e3 / FS) * 2 * np.sin(np.pi * 500e3 / FS), rel=1e-9)


def test_transfers_peak_near_f0():
    from_bp, from_lp = noise.biquad_transfers(*PLAN)
    x = np.linspace(0.01, 0.49, 4801)
    assert x[np.argmax(from_bp(x))] * FS == pytest.approx(500e3, rel=0.01)
    assert x[np.argmax(from_lp(x))] * FS == pytest.approx(500e3, rel=0.01)


def test_ktc_known_value():
    kelvin = 300.0
    variance = noise.ktc_variance([0.4e-12, 0.6e-12], 1e-12, kelvin - 273.15)
    assert variance == pytest.approx(2 * 1.380649e-23 * kelvin / 1e-12, rel=1e-12)
    assert noise.ktc_variance([1e-12], 2e-12, 27) == pytest.approx(noise.ktc_variance([1e-12], 1e-12, 27) / 4)
    assert noise.ktc_variance([1e-12], 1e-12, 27, samplings=1) == pytest.approx(noise.ktc_variance([1e-12], 1e-12, 27) / 2)


def test_transfers_follow_the_coefficients():
    # a larger d damps the peak, a larger k1 k2 moves it up
    from_bp, _ = noise.biquad_transfers(*PLAN)
    damped, _ = noise.biquad_transfers(2 * noise.D, noise.K1, noise.K2)
    assert damped(500e3 / FS) < 0.6 * from_bp(500e3 / FS)
    x = np.linspace(0.01, 0.49, 4801)
    higher, _ = noise.biquad_transfers(noise.D, 1.1 * noise.K1, 1.1 * noise.K2)
    assert x[np.argmax(higher(x))] * FS > 540e3


def test_series():
    assert noise.series(10e-12, 4e-12) == pytest.approx(40e-12 / 14)
    assert noise.series(3e-12, 6e-12) == noise.series(6e-12, 3e-12) == pytest.approx(2e-12)


# one integrator's half circuit, phase by phase: capacitors between nets (the branches' far plates and the
# strays to ground), each switch state a set of joined nets, the OTA settled with Y = -A X after every step
HALF_CIRCUIT = {"c25": ("a", "b"), "c13": ("x", "t"), "cb": ("r", "0"), "cp": ("x", "0"),
                "ca": ("a", "0"), "cbottom": ("b", "0"), "ct": ("t", "0")}
STEPS = (
    ("e", [("a", "x"), ("b", "y"), ("t", "0"), ("r", "0")]),
    ("p1 low", [("b", "y"), ("t", "0")]),
    ("p1d low", []),
    ("p2", [("r", "x")]),
    ("o", [("r", "x"), ("t", "y")]),
    ("p2 low", [("t", "y")]),
    ("p2d low", []),
)


def half_circuit_states(caps, gain, on_plate, on_x, cycles=5):
    """Y at the end of each phase e, with charges put on C25's X plate and on X once, as p1 opens."""
    nets = ["a", "b", "x", "y", "t", "r"]
    voltage = dict.fromkeys(nets + ["0"], 0.0)

    def plate_charge(net):
        return sum(caps[name] * (voltage[net] - voltage[other if net == one else one])
                   for name, (one, other) in HALF_CIRCUIT.items() if net in (one, other))

    states = []
    for cycle in range(cycles):
        for name, joined in STEPS:
            group = {net: {net} for net in nets + ["0"]}
            for one, other in joined:
                merged = group[one] | group[other]
                for net in merged:
                    group[net] = merged
            islands = list({frozenset(members) for members in group.values() if "0" not in members})
            charge = [sum(plate_charge(net) for net in island) for island in islands]
            if name == "p1 low" and cycle == 0:
                charge = [q + on_plate * ("a" in island) + on_x * ("x" in island) for q, island in zip(charge, islands)]

            # one row per island: the OTA's law for Y's island, charge kept for the others
            index = {net: number for number, island in enumerate(islands) for net in island}
            matrix, rhs = np.zeros((len(islands), len(islands))), np.zeros(len(islands))
            for number, island in enumerate(islands):
                if "y" in island:
                    matrix[number, number] += 1
                    matrix[number, index["x"]] += gain
                    continue
                rhs[number] = charge[number]
                for net in island:
                    for cap, (one, other) in HALF_CIRCUIT.items():
                        if net in (one, other):
                            far = other if net == one else one
                            matrix[number, number] += caps[cap]
                            if far in index:
                                matrix[number, index[far]] -= caps[cap]
            solved = np.linalg.solve(matrix, rhs)
            voltage.update({net: solved[index[net]] if net in index else 0.0 for net in nets})
            if name == "e":
                states.append(voltage["y"])
    return np.array(states)


HALF = {"c25": 10.4e-12, "c13": 3.94e-12, "cb": 5.55e-12, "cp": 0.3e-12, "ca": 0.14e-12, "cbottom": 0.2e-12,
        "ct": 0.08e-12}


def test_switch_share_from_the_charge_equations():
    # a charge moved across the opening switch comes back but for the part the branches take off X
    q, gain = 1e-15, 300.0
    states = half_circuit_states(HALF, gain, q, -q)
    share = noise.switch_share(HALF["cb"], HALF["c13"], gain)
    assert states[0] == 0.0
    assert -states[1] == pytest.approx(share * q / HALF["c25"], rel=0.02)
    # integrated: the state keeps it
    assert states[4] == pytest.approx(states[1], rel=0.01)


def test_one_sided_charge_is_integrated_whole():
    q, gain = 1e-15, 300.0
    on_plate = half_circuit_states(HALF, gain, q, 0.0)
    on_x = half_circuit_states(HALF, gain, 0.0, -q)
    assert -on_plate[1] == pytest.approx(q / HALF["c25"], rel=0.01)
    assert on_x[1] == pytest.approx(q / HALF["c25"] * (1 - noise.switch_share(HALF["cb"], HALF["c13"], gain)), rel=0.01)


def test_switch_share_falls_with_gain():
    assert noise.switch_share(5.55e-12, 3.94e-12, 700.0) == pytest.approx(5.55 / (3.94 * 701 + 5.55))
    assert noise.switch_share(5.55e-12, 3.94e-12, 70.0) > 9 * noise.switch_share(5.55e-12, 3.94e-12, 700.0)


def test_dynamic_range():
    assert noise.dynamic_range_db(1 / (2 * np.sqrt(2)) * 1e-3) == pytest.approx(60.0)
    assert noise.dynamic_range_db(1e-4, signal_rms=1e-1) == pytest.approx(60.0)


@pytest.mark.parametrize("call", [
    lambda: noise.ktc_variance([], 8e-12, 27),
    lambda: noise.ktc_variance([-1e-12], 8e-12, 27),
    lambda: noise.ktc_variance([1e-12], float("nan"), 27),
    lambda: noise.ktc_variance([1e-12], 8e-12, 27, samplings=3),
    lambda: noise.inband_variance(float("nan"), lambda x: np.ones_like(x), FS, 450e3, 550e3),
    lambda: noise.inband_variance(1.0, lambda x: np.ones_like(x), FS, 550e3, 450e3),
    lambda: noise.inband_variance(1.0, lambda x: np.full_like(x, np.nan), FS, 450e3, 550e3),
    lambda: noise.dynamic_range_db(0.0),
    lambda: noise.series(0.0, 1e-12),
    lambda: noise.switch_share(5e-12, 4e-12, 0.0),
    lambda: noise.switch_share(5e-12, float("nan"), 300.0),
    lambda: noise.biquad_transfers(0.0, noise.K1, noise.K2),
    lambda: noise.read_transfers(noise.D, -noise.K1, noise.K2),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()
