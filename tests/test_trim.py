import math

import pytest

from galley_sigma.trim import (
    CLOCK_HZ,
    Design,
    choose_code,
    estimate_hz,
    replica_capacitance,
    replica_gm,
)

GM_TYPICAL = 2 * math.pi * 205e6 * (50e-15 + 0.055 * 1.6e-12)
DESIGN = Design(c_fixed=50e-15, scale=0.055, gm_reference=GM_TYPICAL, exponent=1.25, typical_hz=205e6)
OFFSET = 0.3e-6
LEAK = -0.3e-6


# A TESTER'S READINGS OF A KNOWN PART

def part(gm_nominal, capacitance):
    """Readings of a replica whose gm follows the tail current, (8 + k)/14, to the power 0.7."""
    def gm(code):
        return gm_nominal * ((8 + code) / 14) ** 0.7

    def read_gm(code):
        return OFFSET - gm(code) * 0.020, OFFSET + gm(code) * 0.020

    def read_capacitance():
        return LEAK, LEAK + capacitance * CLOCK_HZ * 0.6

    return gm, read_gm, read_capacitance


def nearest_code(gm, capacitance):
    return min(range(16), key=lambda code: abs(estimate_hz(gm(code), capacitance, DESIGN) - DESIGN.typical_hz))


# KNOWN ANSWERS

def test_readings_give_gm_and_capacitance():
    assert replica_gm(OFFSET - 0.18e-3 * 0.02, OFFSET + 0.18e-3 * 0.02) == pytest.approx(0.18e-3)
    assert replica_capacitance(LEAK, LEAK + 1.6e-12 * 32e6 * 0.6) == pytest.approx(1.6e-12)


def test_estimate_of_typical_part():
    # gm = 2 pi f (c_fixed + scale C) at the typical value
    assert estimate_hz(GM_TYPICAL, 1.6e-12, DESIGN) == pytest.approx(205e6)


def test_estimate_follows_gm_to_its_exponent():
    assert estimate_hz(1.1 * GM_TYPICAL, 1.6e-12, DESIGN) == pytest.approx(205e6 * 1.1 ** 1.25)
    # all MIM at scale 1: twice the capacitance halves the estimate
    design = Design(c_fixed=0.0, scale=1.0, gm_reference=GM_TYPICAL, exponent=1.0, typical_hz=205e6)
    assert estimate_hz(GM_TYPICAL, 2e-12, design) == pytest.approx(estimate_hz(GM_TYPICAL, 1e-12, design) / 2)


@pytest.mark.parametrize("gm_factor, capacitance, expected", [
    (1.0, 1.6e-12, 6),     # typical part stays at the nominal code
    (0.85, 1.76e-12, 11),  # slow part, large MIM
    (1.12, 1.44e-12, 3),   # fast part, small MIM
])
def test_code_of_known_parts(gm_factor, capacitance, expected):
    gm_typical = GM_TYPICAL
    gm, read_gm, read_capacitance = part(gm_typical * gm_factor, capacitance)
    assert nearest_code(gm, capacitance) == expected
    code, measured, _ = choose_code(read_gm, read_capacitance, DESIGN)
    assert code == expected
    assert measured == pytest.approx(capacitance)


def test_factor_of_two_in_gm_moves_the_code():
    gm_typical = GM_TYPICAL
    _, read_gm, read_capacitance = part(gm_typical, 1.6e-12)
    code, _, _ = choose_code(lambda k: [2 * value for value in read_gm(k)], read_capacitance, DESIGN)
    assert code == 0


def test_search_reads_few_codes():
    gm_typical = GM_TYPICAL
    _, read_gm, read_capacitance = part(gm_typical, 1.6e-12)
    asked = []
    choose_code(lambda k: asked.append(k) or read_gm(k), read_capacitance, DESIGN)
    assert len(asked) <= 5


# WRONG SIGNS

def test_swapped_sign_of_gm_fails():
    with pytest.raises(ValueError, match="sign"):
        replica_gm(OFFSET + 4e-6, OFFSET - 4e-6)


def test_capacitance_that_draws_nothing_fails():
    with pytest.raises(ValueError, match="no charge"):
        replica_capacitance(30e-6, 0.5e-6)


def test_trim_leg_backwards_fails():
    gm_typical = GM_TYPICAL
    gm, read_gm, read_capacitance = part(gm_typical, 1.6e-12)
    with pytest.raises(ValueError, match="not increasing"):
        choose_code(lambda k: read_gm(15 - k), read_capacitance, DESIGN)


# MISSING OR GARBLED READINGS

@pytest.mark.parametrize("reading", [None, "4.1e-6 A", float("nan"), float("inf"), 3.0])
def test_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        replica_gm(reading, 4e-6)
    with pytest.raises(ValueError):
        replica_capacitance(0.0, reading)


@pytest.mark.parametrize("readings", [None, (), (1e-6,), (1e-6, 2e-6, 3e-6)])
def test_missing_reading_fails(readings):
    with pytest.raises(ValueError, match="two readings"):
        choose_code(lambda k: readings, lambda: (LEAK, 31e-6), DESIGN)
    with pytest.raises(ValueError, match="two readings"):
        choose_code(lambda k: (0.0, 7e-6), lambda: readings, DESIGN)
