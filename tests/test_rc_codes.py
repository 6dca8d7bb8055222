import math

import pytest

from nutap import rc_codes


def expected(phi, c0_cu=1024):
    phase = rc_codes.phase_code(phi)
    nr = phase >> 13
    r = (phase - nr * 8192) / 65536
    return rc_codes.Codes(nr=nr, nc=math.floor((r + r * r) * c0_cu + 0.5), seldly=int(nr < 5), lead=0)


def test_known_codes():
    assert rc_codes.codes([0.0, 0.1, 0.5, 0.7, 0.999]) == [
        (0, 0, 1, 0), (0, 113, 1, 0), (4, 0, 1, 0), (5, 83, 0, 0), (7, 143, 0, 0)]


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


def test_lead_is_the_base_at_phi_zero():
    assert [code.lead for code in rc_codes.codes([0.0, 0.01], lead_base=37, lead_slope=-100)] == [37, 37]


def test_lead_slope_known_values_of_both_signs():
    # phi 0.5 is 32/64 of the slope, phi 0.999 is 63/64, rounded down
    down = rc_codes.codes([0.5, 0.999], lead_base=30, lead_slope=-4)
    up = rc_codes.codes([0.5, 0.999], lead_base=30, lead_slope=4)
    assert [code.lead for code in down] == [28, 26]
    assert [code.lead for code in up] == [32, 33]


def test_lead_clamps_at_both_ends():
    assert rc_codes.codes([0.999], lead_base=2, lead_slope=-128)[0].lead == 0
    assert rc_codes.codes([0.999], lead_base=60, lead_slope=127)[0].lead == 63


def test_lead_leaves_the_other_codes_alone():
    plain, led = rc_codes.codes([0.7], lead_base=0)[0], rc_codes.codes([0.7], lead_base=20, lead_slope=9)[0]
    assert (plain.nr, plain.nc, plain.seldly) == (led.nr, led.nc, led.seldly)


@pytest.mark.parametrize("arguments", [{"lead_base": 64}, {"lead_base": -1}, {"lead_slope": 128},
                                       {"lead_slope": -129}, {"lead_slope": 1.5}, {"lead_base": True}])
def test_bad_lead_register_fails(arguments):
    with pytest.raises(ValueError):
        rc_codes.codes([0.5], **arguments)


def test_bad_table_fails():
    with pytest.raises(ValueError):
        rc_codes.codes([0.5], corrections=[0] * 15)
    with pytest.raises(ValueError):
        rc_codes.codes([0.5], corrections=[128] + [0] * 15)
