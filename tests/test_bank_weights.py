import pytest

from bank_weights import BAND, weight_failures

# steps of bits 4, 5 and 6 at tt from the bank weights bench (schematic): 136.27, 275.89, 560.58 ps
CLEAN = {(BAND, 0): 1459.05, (BAND, 16): 1595.32, (BAND, 32): 1734.94, (BAND, 64): 2019.63}


def test_binary_upper_bits_pass():
    steps, failures = weight_failures(CLEAN)
    assert failures == []
    assert steps[5] / steps[4] == pytest.approx(2.02, abs=0.01)


def test_bit_five_of_one_cell_is_named():
    delays = {**CLEAN, (BAND, 32): CLEAN[(BAND, 16)] + 0.5}
    _, failures = weight_failures(delays)
    assert len(failures) == 2
    assert failures[0].startswith("bank bit 5 weighs 1.00 of bit 4")


def test_a_bit_that_does_not_slow_the_line_fails():
    delays = {**CLEAN, (BAND, 64): CLEAN[(BAND, 0)] - 1.0}
    _, failures = weight_failures(delays)
    assert failures == ["bank bit 6 does not slow the line: step -1.00 ps"]
