import math

import pytest

from benchrun import run


def close(value, expected, tolerance=0.02):
    return value == pytest.approx(expected, rel=tolerance, abs=1e-6)


def tail_gain(a, tau, frequency):
    # 1 - a s tau / (1 + s tau) at s = j 2 pi f
    s = 2j * math.pi * frequency * tau
    return abs(1 - a * s / (1 + s))


def second_order(frequency, f0, q):
    x = frequency / f0
    return 1 / math.sqrt((1 - x * x) ** 2 + (x / q) ** 2)


@pytest.mark.parametrize("a", [0.04, -0.03])
def test_band_tail_at_1_mhz_and_after_a_step(a):
    tau = 2e-6
    figures, _ = run("band", tail_a=a, tail_tau=tau, pole_hz="300meg")
    expected = tail_gain(a, tau, 1e6) * second_order(1e6, 300e6, 0.5)
    assert close(figures["err_1m_pct"], 100 * (expected - 1), 0.03)
    step = (1 - a * math.exp(-1e-6 / tau)) / (1 - a * math.exp(-20e-6 / tau))
    assert close(figures["step_1us_pct"], 100 * (step - 1), 0.03)


@pytest.mark.parametrize("slope, slowest", [(1.0, "bw_low_mhz"), (-1.0, "bw_high_mhz")])
def test_band_bandwidth_takes_the_slowest_common_mode(slope, slowest):
    figures, _ = run("band", cm_pole_hz="30meg", cm_slope=slope, pole_hz="3g")
    assert close(figures["bw_cm_mhz"], 30 * (1 - 0.2), 0.03)
    assert figures["bw_cm_mhz"] == pytest.approx(figures[slowest])
    assert close(figures["bw_mid_mhz"], 30, 0.03)


def test_band_peaking_against_1_mhz():
    figures, _ = run("band", pole_hz="20meg", q=1)
    assert close(figures["peak_1m_db"], 1.249 - 20 * math.log10(second_order(1e6, 20e6, 1)), 0.03)


@pytest.mark.parametrize("high, low", [(6.0, 4.0), (4.0, 6.0)])
def test_swing_ends_where_the_gain_leaves_one_percent(high, low):
    figures, _ = run("swing", clip_high=high, clip_low=low)
    # d/du L tanh(u/L) = sech^2(u/L) is 0.99 where tanh(u/L) = 0.1
    assert close(figures["out_hi_v"], 0.1 * high, 0.03)
    assert close(figures["out_lo_v"], -0.1 * low, 0.03)
    assert close(figures["in_hi_mv"], 1000 * math.atanh(0.1) * high / 10, 0.03)


def test_swing_without_an_end_fails():
    figures, output = run("swing")
    assert "out_hi_v" not in figures
    assert "fail" in output.lower() or "error" in output.lower()


@pytest.mark.parametrize("up, down", [(20e-3, 5e-3), (5e-3, 20e-3)])
def test_overrange_recovery_is_the_slowest_case(up, down):
    tau = 1e-6
    figures, _ = run("overrange", wind_up=up, wind_down=down, wind_tau=tau, pole_100_hz="300meg")
    for case, wound in (("up10_us", up), ("up100_us", up), ("down10_us", down), ("down100_us", down)):
        assert close(figures[case], 1e6 * tau * math.log(wound / 1e-3), 0.05)
    assert close(figures["recovery_us"], 1e6 * tau * math.log(max(up, down) / 1e-3), 0.05)


def test_overrange_offset_that_never_returns():
    figures, _ = run("overrange", wind_up=20e-3, wind_tau="20u")
    assert figures["recovery_us"] == 100


@pytest.mark.parametrize("e0", [0.1, -0.1])
def test_powerup100_absolute_offset(e0):
    figures, _ = run("powerup100", vos=0.5e-3, settle_e0=e0, settle_tau="4u", pole_100_hz="300meg")
    assert close(figures["vos_20"], 0.5 + 1e3 * e0 * math.exp(-5), 0.02)
    assert close(figures["vos_final"], 0.5, 0.02)


def test_overrange_case_that_never_leaves_the_band():
    figures, _ = run("overrange", wind_up=20e-3, wind_tau=1e-6, pole_100_hz="300meg")
    # only the input edge itself, a few tens of nanoseconds through the stand-in's poles
    assert figures["down10_us"] < 0.1
    assert figures["down100_us"] < 0.1
    assert close(figures["recovery_us"], math.log(20), 0.05)
