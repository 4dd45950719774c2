import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benchrun import FIGURE, deck_with_standin, run

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
from plots import read_columns  # noqa: E402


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
    figures, _ = run("band_step", tail_a=a, tail_tau=tau, pole_hz="300meg")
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


# SEN-low, gain-50 and curve figures


def run_here(folder, bench, standin="standin.spice", **parameters):
    """As benchrun.run, but in a folder that the test keeps, so that the deck's data files can be read."""
    path = folder / f"{bench}.sp"
    path.write_text(deck_with_standin(bench, parameters, standin))
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=environment)
    figures = {}
    for name, value in FIGURE.findall(result.stdout + result.stderr):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def compressed(gain, clip, step=0.02):
    # incremental gain of clip*tanh(u/clip) between -step and +step around a nulled output
    return 2 * clip * math.tanh(gain * step / clip) / (2 * step)


@pytest.mark.parametrize("raw", [0.1, -0.1])
def test_offset_with_sen_low_is_nulled_out_of_the_clip(raw):
    # without the nulling loop the output would sit near the 0.5 V clip and read about half
    figures, _ = run("offset", vos=1e-3, vos_open=raw, gain_error=0.03, clip_high=0.5, clip_low=0.5)
    assert close(figures["vos_off_mv"], 1000 * raw, 0.01)
    assert close(figures["vos_mv"], 1.03, 0.01)


def nulled_out(raw):
    # OUT - REF where the bench's pull on INP, 0.2 V tanh(100 (OUT - REF)), meets the raw offset at gain 10
    low, high = -1.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if middle / 10 + 0.2 * math.tanh(100 * middle) < raw:
            low = middle
        else:
            high = middle
    return middle


@pytest.mark.parametrize("raw", [0.1, -0.1])
def test_offset_null_leaves_out_on_ref(raw):
    figures, _ = run("offset", standin="standin_sen.spice", vos_off=raw)
    assert close(figures["out_off_mv"], 1000 * nulled_out(raw), 0.02)
    assert abs(figures["out_off_mv"]) < 10


@pytest.mark.parametrize("raw", [0.3, -0.3])
def test_offset_beyond_the_null_range_shows_on_out(raw):
    figures, _ = run("offset", standin="standin_sen.spice", vos_off=raw, clip=0.5)
    assert abs(figures["out_off_mv"]) > 100
    assert figures["out_off_mv"] * raw > 0


@pytest.mark.parametrize("on, off", [(1e-3, -0.05), (-0.05, 1e-3)])
def test_offset_reads_each_servo_state(on, off):
    figures, _ = run("offset", standin="standin_sen.spice", vos=on, vos_off=off)
    assert close(figures["vos_mv"], 1000 * on, 0.01)
    assert close(figures["vos_off_mv"], 1000 * off, 0.01)


@pytest.mark.parametrize("error_on, error_off", [(0.01, -0.03), (-0.03, 0.01)])
def test_gain_error_with_sen_low_around_the_null(error_on, error_off):
    figures, _ = run("gain", standin="standin_sen.spice", gain_error=error_on, gain_error_off=error_off,
                     vos_off=0.1, clip=1)
    assert close(figures["err_pct"], 100 * (compressed(10 * (1 + error_on), 1) / 10 - 1), 0.02)
    assert close(figures["err_off_pct"], 100 * (compressed(10 * (1 + error_off), 1) / 10 - 1), 0.02)
    assert close(figures["gain_off"], compressed(10 * (1 + error_off), 1), 0.002)


@pytest.mark.parametrize("error_on, error_off", [(0.01, -0.02), (-0.02, 0.01)])
def test_ac_gain_50_and_error_at_1_mhz(tmp_path, error_on, error_off):
    figures = run_here(tmp_path, "ac", "standin_sen.spice", gain_error=error_on, gain_error_off=error_off,
                       vos_off=0.1, clip=1, pole_hz="30meg", pole_50_hz="6meg", pole_100_hz="3meg",
                       q=0.70710678)
    assert close(figures["bw_g50_mhz"], 6, 0.02)
    assert close(figures["bw_g10_mhz"], 30, 0.02)
    assert close(figures["bw_g100_mhz"], 3, 0.02)
    expected_on = (1 + error_on) * second_order(1e6, 30e6, 0.70710678)
    expected_off = (1 + error_off) * second_order(1e6, 30e6, 0.70710678)
    assert close(figures["err_1m_pct"], 100 * (expected_on - 1), 0.02)
    assert close(figures["err_1m_off_pct"], 100 * (expected_off - 1), 0.02)

    curves = read_columns(tmp_path / "ac_curves.txt", ["g10_db", "g50_db", "g100_db", "g10_off_db"])
    at_1k = int(np.argmin(np.abs(curves["frequency"] - 1e3)))
    assert curves["frequency"][at_1k] == pytest.approx(1e3)
    assert close(curves["g50_db"][at_1k], 20 * math.log10(50 * (1 + error_on)), 0.002)
    assert close(curves["g10_off_db"][at_1k], 20 * math.log10(10 * (1 + error_off)), 0.002)


@pytest.mark.parametrize("on, off", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_psrr_with_sen_low(tmp_path, on, off):
    figures = run_here(tmp_path, "psrr", "standin_sen.spice", supply=on, supply_off=off, vos_off=0.1, clip=1)
    assert close(figures["psrr_1k_db"], -20 * math.log10(on), 0.005)
    assert close(figures["psrr_off_1k_db"], -20 * math.log10(off), 0.005)
    assert close(figures["psrr_off_1m_db"], -20 * math.log10(off), 0.005)
    curves = read_columns(tmp_path / "psrr_curves.txt", ["rejection_db", "rejection_off_db"])
    assert curves["rejection_off_db"] == pytest.approx(-20 * math.log10(off), rel=0.005)
    assert curves["rejection_db"] == pytest.approx(-20 * math.log10(on), rel=0.005)


@pytest.mark.parametrize("idd", [1e-3, 2e-3])
def test_settle_power_and_curve(tmp_path, idd):
    figures = run_here(tmp_path, "settle", vos=0.5e-3, settle_e0=0.1, settle_tau="4u", idd=idd)
    supply_ma = 1000 * idd + 0.020 + (3.3 - 0.2) / 10e6 * 1e3
    assert close(figures["p_mw"], 3.3 * supply_ma, 0.005)
    curves = read_columns(tmp_path / "settle_vos.txt", ["vos"])
    at_4us = float(np.interp(4e-6, curves["time"], curves["vos"]))
    assert close(at_4us, 0.5 + 100 * math.exp(-1), 0.02)


def test_noise_density_curve_of_a_known_resistor(tmp_path):
    figures = run_here(tmp_path, "noise", noise_r="1k")
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    curves = read_columns(tmp_path / "noise_density.txt", ["inoise_spectrum"], least_rows=55)
    assert curves["inoise_spectrum"] == pytest.approx(thermal, rel=0.02)
    assert curves["frequency"][0] == pytest.approx(100)
    assert curves["frequency"][-1] == pytest.approx(100e6)
    assert close(figures["vn_1m_nv"], thermal * 1e9, 0.02)


@pytest.mark.parametrize("high, low", [(6.0, 4.0), (4.0, 6.0)])
def test_swing_transfer_curve(tmp_path, high, low):
    run_here(tmp_path, "swing", clip_high=high, clip_low=low)
    curves = read_columns(tmp_path / "swing_transfer.txt", ["din", "dout", "gain"])
    top = int(np.argmax(curves["din"]))
    assert close(curves["dout"][top], high * math.tanh(10 * curves["din"][top] / high), 0.01)
    bottom = int(np.argmin(curves["din"]))
    assert close(curves["dout"][bottom], -low * math.tanh(-10 * curves["din"][bottom] / low), 0.01)
    middle = int(np.argmin(np.abs(curves["din"])))
    assert close(curves["gain"][middle], 10, 0.01)


@pytest.mark.parametrize("raw", [0.04, -0.04])
def test_func_waveforms(tmp_path, raw):
    run_here(tmp_path, "func", gain_error=0.02, vos=0.5e-3, vos_open=raw)
    wave = read_columns(tmp_path / "func_wave.txt", ["din", "dout", "dino", "douto"], least_rows=100)
    time = wave["time"]
    high = float(np.interp(29.9e-6, time, wave["dout"]))
    low = float(np.interp(34.9e-6, time, wave["dout"]))
    assert close(high - low, 10.2 * 0.04, 0.01)
    assert close(float(np.interp(24.9e-6, time, wave["douto"])), 10.2 * raw, 0.01)
