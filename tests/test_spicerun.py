from isebiq import spicerun

BODY = """xdut a b int_bp
.subckt int_bp a b
r1 a b 1k
.ends int_bp
.subckt int_lp a b
r1 a b 2k
.ends int_lp
vsup a 0 1
"""


def test_netlist_copy_replaces_own_definition():
    kept = spicerun.drop_subckts(BODY, ["INT_BP"])
    assert ".subckt int_bp" not in kept
    assert "r1 a b 1k" not in kept
    assert ".subckt int_lp a b\nr1 a b 2k\n.ends int_lp" in kept
    assert kept.startswith("xdut a b int_bp\n") and kept.endswith("vsup a 0 1\n")


def test_nothing_dropped_without_a_match():
    assert spicerun.drop_subckts(BODY, ["ota_fc"]) == BODY
