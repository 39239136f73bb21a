import math

import pytest

from isebiq import modelbench

CELL = """cw0 c25xp c25yp 5e-13
cw1 c25yn c25xn 0.6p
cw2 xp c13yp 250f
cw3 xn c13yn 260f
cw4 xp vss 20f
cw5 xn vss 30f
cw6 xp xota_tail 21f
cw7 bpp vss 100f
xc1 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
""".splitlines()


def test_values_and_units():
    assert modelbench.parse_value("12f") == pytest.approx(12e-15)
    assert modelbench.parse_value("0.5p") == pytest.approx(0.5e-12)
    assert modelbench.parse_value("4.17907e-14") == pytest.approx(4.17907e-14)
    for text in ("{bottom*c25}", "12x", ""):
        with pytest.raises(ValueError):
            modelbench.parse_value(text)


def test_wiring_sums_each_pair_in_either_order():
    pairs = modelbench.wiring(CELL + ["cw8 c25yp c25xp 1e-13"])
    assert pairs[("c25xp", "c25yp")] == pytest.approx(6e-13)
    assert pairs[("c25xn", "c25yn")] == pytest.approx(0.6e-12)
    assert ("c25xp", "sky130_fd_pr__cap_mim_m3_1") not in pairs


def test_fringe_averages_the_sides():
    found = modelbench.fringe(modelbench.wiring(CELL), "int_bp")
    assert found["c25_bp"] == pytest.approx(0.55e-12)
    assert found["c13_bp"] == pytest.approx(255e-15)
    assert found["cf1_bp"] == 0.0


def test_x_wiring_leaves_out_c13():
    # p: 20 + 21 fF, n: 30 fF
    assert modelbench.x_wiring(modelbench.wiring(CELL)) == pytest.approx(35.5e-15)


def test_parameters_from_figures():
    caps = {group: 1e-12 for group in modelbench.GROUPS.values()}
    params = modelbench.parameters(caps, {"c25_bp": 0.05e-12}, 60.0, 0.4e-12, 0.1e-12, 0.03e-12, 1.8)
    assert params["A"] == pytest.approx(1000.0)
    assert params["c25_bp"] == pytest.approx(1.05e-12)
    assert params["c25_lp"] == pytest.approx(1e-12)
    assert params["cx_bp"] == pytest.approx(0.5e-12)
    assert params["cx_lp"] == pytest.approx(0.43e-12)
    assert params["cd"] == caps["cd_bp"] and params["cf2"] == caps["cf2_lp"]


def test_parameters_refuse_a_missing_or_bad_figure():
    caps = {group: 1e-12 for group in modelbench.GROUPS.values()}
    with pytest.raises(KeyError):
        modelbench.parameters({k: v for k, v in caps.items() if k != "cf1_bp"}, {}, 55, 4e-13, 0, 0, 1.8)
    with pytest.raises(ValueError):
        modelbench.parameters(dict(caps, cd_bp=-1e-12), {}, 55, 4e-13, 0, 0, 1.8)
    with pytest.raises(ValueError):
        modelbench.parameters(caps, {}, math.nan, 4e-13, 0, 0, 1.8)


def test_main_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ValueError):
        modelbench.main()
