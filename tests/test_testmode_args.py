# ============================================================================
# test_testmode_args.py   Band and vtune limits of make testmode
# ============================================================================

from benches.testmode_args import check


def test_accepts_the_range_ends():
    assert check("0", "0") is None
    assert check("7", "1.2") is None
    assert check("5", "0.6") is None


def test_refuses_band_outside_codes():
    assert "outside" in check("8", "0.6")
    assert "outside" in check("-1", "0.6")
    assert "whole number" in check("2.5", "0.6")


def test_refuses_vtune_outside_range():
    assert "outside" in check("5", "1.21")
    assert "outside" in check("5", "-0.1")
    assert "not a number" in check("5", "high")
