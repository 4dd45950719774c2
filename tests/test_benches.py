import math

import pytest

from benchrun import run


def close(value, expected, tolerance=0.01):
    return value == pytest.approx(expected, rel=tolerance, abs=1e-6)


@pytest.mark.parametrize("vos", [2e-3, -1.5e-3])
def test_offset_keeps_sign(vos):
    figures, _ = run("offset", vos=vos)
    assert close(figures["vos_mv"], vos * 1e3)


def test_offset_steering():
    figures, _ = run("offset", vos=0)
    assert close(figures["steer_mv"], -60)


@pytest.mark.parametrize("bench", ["gain", "gain_rc"])
@pytest.mark.parametrize("error_10, error_50", [(0.01, -0.005), (-0.005, 0.01)])
def test_gain_error_at_10_and_50(bench, error_10, error_50):
    figures, _ = run(bench, gain_error=error_10, gain_error_50=error_50)
    assert close(figures["err_pct"], 100 * error_10, 0.02)
    assert close(figures["err50_pct"], 100 * error_50, 0.02)


@pytest.mark.parametrize("bench", ["ac", "ac_rc"])
@pytest.mark.parametrize("pole_10, pole_100", [(30, 3), (8, 12)])
def test_ac_butterworth_corner(bench, pole_10, pole_100):
    figures, _ = run(bench, pole_hz=f"{pole_10}meg", pole_100_hz=f"{pole_100}meg", q=0.70710678)
    assert close(figures["bw_g10_mhz"], pole_10, 0.02)
    assert close(figures["bw_g100_mhz"], pole_100, 0.02)
    assert abs(figures["peak_g10_db"]) < 0.05


@pytest.mark.parametrize("bench", ["ac", "ac_rc"])
def test_ac_peaking(bench):
    # second order with Q = 1: 1.25 dB of peaking, -3 dB at 1.272 f0
    figures, _ = run(bench, pole_hz="20meg", q=1)
    assert close(figures["peak_g10_db"], 1.249, 0.02)
    assert close(figures["bw_g10_mhz"], 20 * math.sqrt((1 + math.sqrt(5)) / 2), 0.02)


@pytest.mark.parametrize("bench", ["ac", "ac_rc"])
def test_ac_no_corner_in_sweep_fails(bench):
    figures, output = run(bench, pole_hz="10g", q=0.70710678)
    assert "bw_g10_mhz" not in figures
    assert "fail" in output.lower() or "error" in output.lower()


@pytest.mark.parametrize("coupling, rejection", [(0.01, 60), (0.001, 80)])
def test_psrr(coupling, rejection):
    figures, _ = run("psrr", supply_gain=coupling)
    assert close(figures["psrr_1k_db"], rejection, 0.005)
    assert close(figures["psrr_1m_db"], rejection, 0.005)


@pytest.mark.parametrize("e0", [0.1, -0.1])
def test_settle_exponential(e0):
    figures, _ = run("settle", vos=0.5e-3, settle_e0=e0, settle_tau="4u")
    assert close(figures["err_mv"], 1e3 * e0 * math.exp(-5), 0.02)
    assert close(figures["err_4_mv"], 1e3 * e0 * math.exp(-1), 0.02)
    assert close(figures["err_10_mv"], 1e3 * e0 * math.exp(-2.5), 0.02)
    assert close(figures["vos_final"], 0.5, 0.02)


def test_power():
    figures, _ = run("power", idd="1m")
    supply_ma = 1.0 + 0.020 + (3.3 - 0.2) / 10e6 * 1e3
    assert close(figures["idd_ma"], supply_ma, 0.005)
    assert close(figures["p_mw"], 3.3 * supply_ma, 0.005)


def test_noise_of_a_known_resistor():
    figures, _ = run("noise", noise_r="1k")
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) * 1e9
    assert close(figures["vn_1m_nv"], thermal, 0.02)


@pytest.mark.parametrize("error", [0.02, -0.03])
def test_func_closed_and_open(error):
    figures, _ = run("func", gain_error=error, vos=0.5e-3, vos_open=40e-3)
    assert close(figures["gain"], 10 * (1 + error))
    assert close(figures["gain_open"], 10 * (1 + error))
    assert close(figures["vos_mv"], 0.5 * (1 + error), 0.02)
    assert close(figures["vos_open_mv"], 40 * (1 + error), 0.02)


def test_servo_phase_margin():
    gm, capacitance = 10e-6, 10e-12
    figures, _ = run("servo", standin="standin_cells.spice", servo_gm=gm, servo_c=capacitance)
    f1 = gm / (2 * math.pi * capacitance)
    assert close(figures["fc_khz"], 0.786 * f1 / 1e3, 0.02)
    assert close(figures["pm_deg"], 51.83, 0.02)


def test_missing_inner_net_fails():
    figures, output = run("offset", standin="standin_cells.spice")
    assert "vos_mv" not in figures



@pytest.mark.parametrize("a", [0.04, -0.03])
def test_single_amplifier_error_at_1_mhz(a):
    tau = 2e-6
    figures, _ = run("ac_rc", tail_a=a, tail_tau=tau, pole_hz="300meg", q=0.5)
    s = 2j * math.pi * 1e6 * tau
    x = 1e6 / 300e6
    expected = abs(1 - a * s / (1 + s)) / math.sqrt((1 - x * x) ** 2 + (x / 0.5) ** 2)
    assert close(figures["err_1m_pct"], 100 * (expected - 1), 0.03)
