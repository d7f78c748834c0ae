# ==============================================================================
# test_hand.py  known answers of the hand equations
# ==============================================================================

import math

import pytest

from orgbal import hand


def ideal(r1=170.0, gm2=40e-3, gds2=0.0):
    """Ideal CG+CS balun at the balance, no capacitance, k = 1."""
    m1 = hand.Device(gm=17e-3, gmb=3e-3)
    r2 = hand.balance_r2(r1, 50.0, 1.0, gm2, gds2)
    m2 = hand.Device(gm=gm2, gds=gds2)
    return hand.Balun(m1=m1, m2=m2, r1=r1, r2=r2, cc=1.0, load_p=0.0, load_n=0.0)


def test_input_resistance_is_50_ohm_at_20_ms():
    assert hand.cg_input_resistance(17e-3, 3e-3, 0.0, 170.0) == pytest.approx(50.0)


def test_input_resistance_rises_with_gds_and_load():
    assert hand.cg_input_resistance(17e-3, 3e-3, 1e-3, 170.0) == pytest.approx(1.17 / 21e-3)


def test_cg_gain_is_r1_over_rin():
    assert hand.cg_gain(17e-3, 3e-3, 0.0, 170.0) == pytest.approx(3.4)


def test_cs_gain_sign_and_ro():
    assert hand.cs_gain(0.9, 40e-3, 2e-3, 100.0) == pytest.approx(-0.9 * 40e-3 / (0.01 + 2e-3))


def test_balance_gives_equal_gains():
    balun = ideal(gds2=2e-3)
    outp, outn, k = hand.gains(balun, 2.5e9)
    assert k == pytest.approx(1.0, abs=1e-9)
    assert abs(outp) == pytest.approx(abs(outn), rel=1e-9)
    assert outp.real > 0 > outn.real
    assert hand.imbalance_db(balun, 2.5e9) == pytest.approx(0.0, abs=1e-9)


def test_balance_r2_without_ro_is_the_plain_condition():
    # R1 = gm2 * R2 / (gm1 + gmb1) with Rin = 1 / (gm1 + gmb1)
    assert hand.balance_r2(100.0, 50.0, 1.0, 40e-3, 0.0) == pytest.approx(50.0)


def test_article_r1_is_twice_and_unbalanced():
    balun = ideal()
    balun.r1 *= 2
    assert hand.imbalance_db(balun, 2.5e9) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_m1_noise_cancels_at_the_balance():
    parts = hand.noise(ideal(), 2.5e9)
    single, _, differential = parts["m1"]
    assert single > 0
    assert differential < 1e-12 * single


def test_m1_noise_returns_off_balance():
    balun = ideal()
    balun.r2 *= 0.5
    single, _, differential = hand.noise(balun, 2.5e9)["m1"]
    assert differential > 0.05 * single


def test_noise_figure_of_noiseless_circuit_is_zero():
    balun = ideal()
    for device in (balun.m1, balun.m2):
        device.gamma = 0.0
    balun.temperature = 1e-9
    assert hand.noise_figure_db(balun, 2.5e9) == pytest.approx(0.0, abs=1e-6)


def test_balance_cap_equalises_time_constants():
    cbal = hand.balance_cap(170.0, 150e-15, 100.0, 150e-15)
    assert cbal == pytest.approx(105e-15)
    assert 170.0 * 150e-15 == pytest.approx(100.0 * (150e-15 + cbal))


def test_ideal_cascode_input_is_one_over_g():
    cascode = hand.Device(gm=18e-3, gmb=2e-3)
    assert hand.cascode_input(cascode, 170.0) == pytest.approx(50.0)


def test_cascode_takes_ro_out_of_cs_gain():
    # Zc = (1 + 4m * 57) / 84m = 14.619 ohm, so the gain is 80m * 57 / (1 + 4m * Zc)
    cascode = hand.Device(gm=80e-3, gds=4e-3)
    assert hand.cs_gain(1.0, 80e-3, 4e-3, 57.0, cascode) == pytest.approx(-4.3081, rel=1e-4)
    assert hand.cs_gain(1.0, 80e-3, 4e-3, 57.0) == pytest.approx(-80e-3 / (1 / 57.0 + 4e-3))


def test_cascoded_cg_input_resistance():
    # gds1 acts against Zc = 1/(20m) instead of R1
    m1 = hand.Device(gm=17e-3, gmb=3e-3, gds=1e-3)
    cascode = hand.Device(gm=17e-3, gmb=3e-3)
    balun = hand.Balun(m1=m1, m2=hand.Device(gm=1e-3), r1=170.0, r2=57.0, m1c=cascode)
    assert hand.input_resistance(balun) == pytest.approx((1 + 1e-3 / 20e-3) / 21e-3)


def test_cascode_output_conductance():
    cascode = hand.Device(gm=20e-3, gds=1e-3)
    assert hand.output_conductance(2e-3, cascode) == pytest.approx(2e-6 / 23e-3)
    assert hand.output_conductance(2e-3, None) == 2e-3


def test_cascoded_balance_cancels_m1_noise():
    m1 = hand.Device(gm=17e-3, gmb=3e-3)
    cascode = hand.Device(gm=80e-3, gmb=10e-3)
    r2 = hand.balance_r2(170.0, 50.0, 1.0, 80e-3, 0.0)
    balun = hand.Balun(m1=m1, m2=hand.Device(gm=80e-3), r1=170.0, r2=r2, m1c=hand.Device(gm=17e-3, gmb=3e-3),
                       m2c=cascode, cc=1.0, load_p=0.0, load_n=0.0)
    assert hand.imbalance_db(balun, 2.5e9) == pytest.approx(0.0, abs=1e-9)
    single, _, differential = hand.noise(balun, 2.5e9)["m1"]
    assert differential < 1e-12 * single
