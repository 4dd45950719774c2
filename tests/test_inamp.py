import math

import pytest

from benchrun import run

STANDIN = "standin_inamp.spice"


def inamp(bench, **parameters):
    return run(bench, standin=STANDIN, **parameters)


def close(value, expected, tolerance=0.01):
    return value == pytest.approx(expected, rel=tolerance, abs=1e-6)


def peaking_db(q):
    # second-order low-pass, q above 1/sqrt(2)
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def overshoot_pct(q):
    zeta = 1 / (2 * q)
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def failed(output):
    text = output.lower()
    return "fail" in text or "error" in text


# offset and common-mode rejection

@pytest.mark.parametrize("vos", [1.5e-3, -0.7e-3])
def test_offset_keeps_sign(vos):
    figures, _ = inamp("inamp_match", vos=vos, cm_split=0.01)
    assert close(figures["vos_mv"], 1e3 * vos)


@pytest.mark.parametrize("shift", [3e-3, -2e-3])
def test_common_mode_output_offset(shift):
    figures, _ = inamp("inamp_match", vos=1e-3, cm_offset=shift, cm_split=0.01)
    assert close(figures["cm_out_mv"], 1e3 * shift)
    assert close(figures["vos_mv"], 1.0)


@pytest.mark.parametrize("shift", [0.08, -0.08])
def test_outputs_away_from_the_common_mode_fail(shift):
    figures, output = inamp("inamp_match", vos=1e-3, cm_offset=shift, cm_split=0.01)
    assert "vos_mv" not in figures
    assert failed(output)


@pytest.mark.parametrize("split, rejection", [(0.01, 60.0), (-0.001, 80.0)])
def test_cmrr_at_1k(split, rejection):
    figures, _ = inamp("inamp_match", cm_split=split)
    assert figures["cmrr_1k_db"] == pytest.approx(rejection, abs=0.05)
    assert figures["cmrr_1m_db"] == pytest.approx(rejection, abs=0.05)


def test_cmrr_at_1m_follows_the_split_pole():
    figures, _ = inamp("inamp_match", cm_split=0.01, cm_split_hz="1meg")
    assert figures["cmrr_1k_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["cmrr_1m_db"] == pytest.approx(60.0 + 10 * math.log10(2), abs=0.05)


def test_cmrr_without_a_differential_output_fails():
    figures, output = inamp("inamp_match", cm_split=0)
    assert "cmrr_1k_db" not in figures
    assert failed(output)


# DC gain, bandwidth and common-mode peaking

@pytest.mark.parametrize("errors", [(0.01, -0.005, 0.003), (-0.005, 0.003, 0.01)])
def test_gain_error_at_each_gain(errors):
    error_10, error_50, error_100 = errors
    figures, _ = inamp("inamp", gain_error_10=error_10, gain_error_50=error_50,
                       gain_error_100=error_100)
    assert close(figures["err_g10_pct"], 100 * error_10)
    assert close(figures["err_g50_pct"], 100 * error_50)
    assert close(figures["err_g100_pct"], 100 * error_100)


def test_bandwidth_at_each_gain():
    figures, _ = inamp("inamp", dm_hz_10="30meg", dm_hz_50="6meg", dm_hz_100="3meg", dm_q=0.70710678)
    assert close(figures["bw_g10_mhz"], 30, 0.02)
    assert close(figures["bw_g50_mhz"], 6, 0.02)
    assert close(figures["bw_g100_mhz"], 3, 0.02)
    assert abs(figures["dm_peak_g10_db"]) < 0.05


@pytest.mark.parametrize("f0, q", [(3e6, 0.5), (1.5e6, 2.0)])
def test_in_band_error_at_1m(f0, q):
    x = 1e6 / f0
    expected = 100 * (1 / math.sqrt((1 - x * x) ** 2 + (x / q) ** 2) - 1)
    figures, _ = inamp("inamp", dm_hz_10=f"{f0:g}", dm_q=q, gain_error_10=0.01)
    assert figures["err_1m_pct"] == pytest.approx(expected, rel=0.01)


def test_differential_peaking():
    # Q = 1: 1.25 dB of peaking, -3 dB at 1.272 f0
    figures, _ = inamp("inamp", dm_hz_10="20meg", dm_q=1)
    assert close(figures["dm_peak_g10_db"], peaking_db(1.0), 0.02)
    assert close(figures["bw_g10_mhz"], 20 * math.sqrt((1 + math.sqrt(5)) / 2), 0.02)


def test_bandwidth_without_a_corner_in_the_sweep_fails():
    figures, output = inamp("inamp", dm_hz_10="10g", dm_q=0.70710678)
    assert "bw_g10_mhz" not in figures
    assert failed(output)


@pytest.mark.parametrize("plus_10, minus_10, plus_50, minus_50", [(1.0, 0.5, 0.5, 2.0), (0.5, 1.0, 2.0, 0.5)])
def test_cm_peaking_takes_the_worse_output(plus_10, minus_10, plus_50, minus_50):
    # gain 50 has the sharper peak on the other output, gain 100 none
    figures, _ = inamp("inamp", qp_10=plus_10, qm_10=minus_10, qp_50=plus_50, qm_50=minus_50)
    assert close(figures["cm_peak_g10_db"], peaking_db(1.0), 0.02)
    assert close(figures["cm_peak_g50_db"], peaking_db(2.0), 0.03)
    assert abs(figures["cm_peak_g100_db"]) < 0.01


@pytest.mark.parametrize("split", [0.5, -0.5])
def test_cm_peaking_of_an_output_off_unity_fails(split):
    # one output follows the common mode at 1.25, the other at 0.75
    figures, output = inamp("inamp", cm_split=split)
    assert "cm_peak_g10_db" not in figures
    assert failed(output)


def test_cm_peaking_beside_a_small_common_mode_error():
    figures, _ = inamp("inamp", cm_split=0.1, qp_10=1.0)
    assert close(figures["cm_peak_g10_db"], peaking_db(1.0), 0.02)


# input common-mode range

@pytest.mark.parametrize("high, low", [(0.3, -0.25), (0.25, -0.3)])
def test_range_ends_where_the_gain_leaves_one_percent(high, low):
    figures, _ = inamp("inamp_range", cm_high=high, cm_low=low)
    assert figures["cm_hi_v"] == pytest.approx(high, abs=2e-3)
    assert figures["cm_lo_v"] == pytest.approx(low, abs=2e-3)
    assert close(figures["gain_mid"], 10)


def test_range_without_an_end_fails():
    figures, output = inamp("inamp_range")
    assert "cm_hi_v" not in figures
    assert "cm_lo_v" not in figures
    assert failed(output)


def test_range_with_the_gain_off_at_vdd_half_fails():
    figures, output = inamp("inamp_range", gain_error_10=0.02, cm_high=0.3, cm_low=-0.3)
    assert "cm_hi_v" not in figures
    assert "cm_lo_v" not in figures
    assert failed(output)


# common-mode step

@pytest.mark.parametrize("plus_10, minus_10, plus_100, minus_100", [(1.0, 0.5, 0.5, 2.0), (0.5, 1.0, 2.0, 0.5)])
def test_step_overshoot_takes_the_worse_output(plus_10, minus_10, plus_100, minus_100):
    # 5 MHz keeps the 5 ns edge from shaving the peak, and the ringing is gone by 1.1 us
    figures, _ = inamp("inamp_step", cm_hz="5meg", qp_10=plus_10, qm_10=minus_10,
                       qp_100=plus_100, qm_100=minus_100)
    assert close(figures["over_g10_pct"], overshoot_pct(1.0), 0.02)
    assert abs(figures["over_g50_pct"]) < 0.05
    assert close(figures["over_g100_pct"], overshoot_pct(2.0), 0.02)
    assert close(figures["over_pct"], overshoot_pct(2.0), 0.02)
    assert close(figures["step_g10_mv"], 40, 0.005)


def test_step_with_a_dead_output_fails():
    # cm_split = 2 leaves OUTM with no common-mode gain
    figures, output = inamp("inamp_step", cm_hz="5meg", cm_split=2)
    assert "over_pct" not in figures
    assert failed(output)
