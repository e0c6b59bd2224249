import pytest

from pudex import testmode
from pudex.measure import MeasureError

FIRST = testmode.FIRST_CYCLE + testmode.EDGE_DELAY
CYCLE = testmode.CYCLE


def test_edges_on_their_clock_edges_pass():
    testmode.check_edges({0: FIRST + 0.4e-9, 1: FIRST + CYCLE - 0.3e-9}, "11000000")
    testmode.check_edges({0: FIRST, 2: FIRST + 2 * CYCLE}, "10100000")


def test_an_injection_a_cycle_late_fails():
    with pytest.raises(MeasureError, match="inj1 rises at"):
        testmode.check_edges({0: FIRST, 1: FIRST + 2 * CYCLE}, "11000000")


def test_an_injection_a_few_nanoseconds_off_fails():
    with pytest.raises(MeasureError, match="inj0"):
        testmode.check_edges({0: FIRST + 3e-9}, "10000000")
    with pytest.raises(MeasureError, match="inj0"):
        testmode.check_edges({0: FIRST - 3e-9}, "10000000")


def test_a_missing_injection_fails():
    with pytest.raises(MeasureError, match="inj2 never rises"):
        testmode.check_edges({0: FIRST}, "10100000")


def test_bits_are_read_msb_first():
    assert testmode.bits("10100000") == {"b7": 1, "b6": 0, "b5": 1, "b4": 0, "b3": 0, "b2": 0, "b1": 0, "b0": 0}


def test_the_bench_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert testmode.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
