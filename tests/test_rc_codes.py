import math

import pytest

from nutap import rc_codes


def expected(phi, c0_cu=1024):
    phase = rc_codes.phase_code(phi)
    nr = phase >> 13
    r = (phase - nr * 8192) / 65536
    return rc_codes.Codes(nr=nr, nc=math.floor((r + r * r) * c0_cu + 0.5), seldly=int(nr < 5))


def test_known_codes():
    assert rc_codes.codes([0.0, 0.1, 0.5, 0.7, 0.999]) == [
        (0, 0, 1), (0, 113, 1), (4, 0, 1), (5, 83, 0), (7, 143, 0)]


def test_sweep_matches_the_taylor_term_in_both_orders():
    phis = [index / 24 + 1 / 48 for index in range(24)]
    forward = rc_codes.codes(phis)
    assert forward == [expected(phi) for phi in phis]
    assert rc_codes.codes(phis[::-1]) == forward[::-1]


def test_c0_register_scales_nc():
    nominal, doubled = rc_codes.codes([0.1, 0.1], c0_cu=1024)[0], rc_codes.codes([0.1], c0_cu=2048)[0]
    assert doubled.nc == 225 and nominal.nc == 113


def test_seldly_switches_at_five_eighths():
    below, above = rc_codes.codes([0.6249, 0.6251])
    assert (below.nr, below.seldly) == (4, 1)
    assert (above.nr, above.seldly) == (5, 0)


def test_correction_table_adds_to_its_sixteenth():
    table = [0] * 16
    table[1], table[3] = 5, -20
    codes = rc_codes.codes([0.07, 0.24, 0.3], corrections=table)
    assert [code.nc for code in codes] == [expected(0.07).nc + 5, expected(0.24).nc - 20, expected(0.3).nc]


def test_correction_clamps_at_zero():
    table = [0] * 16
    table[2] = -100
    assert rc_codes.codes([0.13], corrections=table)[0].nc == 0


@pytest.mark.parametrize("phis", [[], [1.0], [-0.1], [float("nan")], ["0.5"], [True]])
def test_bad_phi_fails(phis):
    with pytest.raises(ValueError):
        rc_codes.codes(phis)


def test_bad_table_fails():
    with pytest.raises(ValueError):
        rc_codes.codes([0.5], corrections=[0] * 15)
    with pytest.raises(ValueError):
        rc_codes.codes([0.5], corrections=[128] + [0] * 15)
