import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import extract  # noqa: E402
from posnull_model import (BOLTZMANN, CELSIUS, Buffer, Mirrors, Model, ModelError, Noise,  # noqa: E402
                           Setting, bandwidth, laplace, second_order, settling, settling_time,
                           single_pole)

FREQUENCY = np.logspace(3, 9, 241)


# an ideal CFOA: unity buffer and mirrors, Zt = Rt || Cz, no servo

def ideal_buffer(**changes):
    values = dict(gain=1.0, natural_hz=1e13, quality=0.7, rinv=500.0, rinv_zero_hz=1e13,
                  rinv_pole_hz=1e13, cinn=0.0, feed_hz=1e13, split_p=1.0, split_n=0.0,
                  sense_hz=1e13, sense_quality=0.7, loop_dc=1e-9, crossover_hz=1e-9,
                  offset=0.0, raw_offset=0.0)
    values.update(changes)
    return Buffer(**values)


def ideal_mirrors(**changes):
    values = dict(gain_p=1.0, natural_p_hz=1e13, quality_p=0.7, gain_n=-1.0, natural_n_hz=1e13,
                  quality_n=0.7, offset_current=0.0)
    values.update(changes)
    return Mirrors(**values)


def ideal_setting(gain=10, r2=9e3, **changes):
    values = dict(gain=gain, r1=1e3, r2=r2, rt=1e12, rz=0.0, cz=0.5e-12, cp=1e-21, lag=0.0,
                  a=1.0, output_hz=1e13)
    values.update(changes)
    return Setting(**values)


def ideal_model(buffer=None, mirrors=None, settings=None, noise=None):
    settings = settings or {10: ideal_setting(10, 9e3), 100: ideal_setting(100, 99e3)}
    return Model(buffer or ideal_buffer(), mirrors or ideal_mirrors(), settings, noise)


def flat_noise(buffer=1e-30, mirrors=1e-30, output=1e-30, temperature=27.0):
    frequency = np.logspace(2, 10, 9)
    return Noise(frequency, np.full(9, buffer), np.full(9, mirrors), np.full(9, output), temperature)


# closed loop

# a single pole is exactly 3 dB down a little below the pole
BELOW = math.sqrt(10 ** 0.3 - 1)


def test_single_pole_cfoa_bandwidth():
    # A K / (2 pi Cz (R2 + G Rinv)) = 1 / (2 pi 0.5 pF 14 kohm)
    expected = 1 / (2 * math.pi * 0.5e-12 * (9e3 + 10 * 500))
    assert ideal_model().bandwidth(10) == pytest.approx(expected * BELOW, rel=0.002)


def test_bandwidth_scales_with_a_k_and_the_gain():
    model = ideal_model(mirrors=ideal_mirrors(gain_p=0.5))
    expected = 0.5 / (2 * math.pi * 0.5e-12 * (99e3 + 100 * 500))
    assert model.bandwidth(100) == pytest.approx(expected * BELOW, rel=0.002)


def test_lead_resistor_and_parasitic_in_transimpedance():
    setting = ideal_setting(rt=1e6, rz=7e3, cz=0.4e-12, cp=0.1e-12, lag=0.0)
    s = laplace(np.array([1e7]))
    expected = 1 / (1 / 1e6 + 1 / (7e3 + 1 / (s * 0.4e-12)) + s * 0.1e-12)
    assert setting.transimpedance([1e7]) == pytest.approx(expected, rel=1e-9)
    plain = ideal_setting(rt=1e6, rz=0.0, cz=0.4e-12, cp=1e-24)
    assert plain.transimpedance([1e5]) == pytest.approx(1e6 / (1 + s / 100 * 1e6 * 0.4e-12), rel=1e-6)


def test_feedthrough_with_its_zero_at_twice_the_pole():
    # H = G (1 + s tau / 2) / (1 + s tau), so (1 + x^2 / 4) / (1 + x^2) = 10^-0.3 at x = w tau
    load = 9e3 + 10 * 500
    buffer = ideal_buffer(cinn=0.5 * 0.5e-12 * 10)
    tau = 0.5e-12 * load
    level = 10 ** -0.3
    x = math.sqrt((1 - level) / (level - 0.25))
    assert ideal_model(buffer).bandwidth(10) == pytest.approx(x / (2 * math.pi * tau), rel=0.002)
    # the zero is in the left half-plane: at the pole the phase is -45 + 26.6 degrees
    at_pole = np.array([1 / (2 * math.pi * tau)])
    phase = math.degrees(np.angle(ideal_model(buffer).gain(10, at_pole)[0]))
    assert phase == pytest.approx(-45 + math.degrees(math.atan(0.5)), abs=0.1)


def test_dc_gain_error_is_negative_for_finite_transimpedance():
    # G T0 / (T0 + R2 + G Rinv) with T0 = 1 Mohm, G = 10
    model = ideal_model(settings={10: ideal_setting(rt=1e6)})
    assert model.dc_gain_error(10) == pytest.approx(-100 * 14e3 / 1.014e6, rel=0.001)


def test_servo_closes_the_buffer_gain_below_its_crossover():
    buffer = ideal_buffer(gain=0.9, loop_dc=1e4, crossover_hz=1e5)
    assert abs(buffer.closed_gain([10.0])[0]) == pytest.approx(1.0, abs=2e-4)
    assert abs(buffer.closed_gain([1e8])[0]) == pytest.approx(0.9, abs=2e-4)
    assert abs(buffer.inverting_impedance([1.0])[0]) == pytest.approx(500 / 1e4, rel=0.01)
    assert abs(buffer.servo_loop([1e5])[0]) == pytest.approx(1.0, rel=0.001)


def test_mirror_ratio_adds_both_sides():
    buffer = ideal_buffer(split_p=0.6, split_n=-0.4)
    mirrors = ideal_mirrors(gain_p=1.0, gain_n=-0.9)
    assert mirrors.dc_ratio(buffer) == pytest.approx(0.96)
    assert mirrors.ratio(buffer, [1e3])[0] == pytest.approx(0.96, rel=1e-6)


def test_between_gains_take_the_setting_below():
    model = ideal_model(settings={10: ideal_setting(10, 9e3, cz=0.4e-12), 50: ideal_setting(50, 49e3)})
    setting = model.setting(20)
    assert setting.r2 == pytest.approx(19e3)
    assert setting.cz == pytest.approx(0.4e-12)
    assert model.setting(70).cz == pytest.approx(0.5e-12)
    with pytest.raises(ModelError):
        model.setting(5)


# offset and settling

@pytest.mark.parametrize("current, expected", [(1e-6, 0.1e-3 + 0.9e-3), (-1e-6, 0.1e-3 - 0.9e-3)])
def test_residual_offset_adds_mirror_current_through_r1_parallel_r2(current, expected):
    model = ideal_model(buffer=ideal_buffer(offset=0.1e-3, split_p=0.5, split_n=-0.5),
                        mirrors=ideal_mirrors(offset_current=current))
    assert model.residual_offset() == pytest.approx(expected, rel=1e-6)


def test_settling_from_the_raw_offset():
    assert settling(0.1, 1e5, 5e-6) == pytest.approx(0.1 * math.exp(-math.pi), rel=1e-9)
    assert settling(-0.1, 1e5, 5e-6) < 0
    assert settling_time(0.1, 1e5, 1e-3) == pytest.approx(math.log(100) / (2 * math.pi * 1e5))
    assert settling_time(-0.1, 1e5, 1e-3) == pytest.approx(7.33e-6, rel=0.001)
    assert settling_time(0.5e-3, 1e5, 1e-3) == 0.0
    with pytest.raises(ModelError):
        settling_time(0.1, 0.0, 1e-3)


# noise

def test_resistor_noise_refers_to_r1_parallel_r2():
    model = ideal_model(noise=flat_noise())
    expected = math.sqrt(4 * BOLTZMANN * (27 + CELSIUS) * 900)
    assert model.input_noise(10, 1e3)[0] == pytest.approx(expected, rel=0.002)


def test_buffer_noise_refers_to_the_input_unchanged():
    model = ideal_model(noise=flat_noise(buffer=20e-9))
    assert model.input_noise(10, 1e3)[0] == pytest.approx(math.hypot(20e-9, 3.86e-9), rel=0.01)


def test_mirror_noise_refers_through_r1_parallel_r2():
    # (R2 + G Rinv) / G, so R1 parallel R2 plus Rinv, with the servo open
    model = ideal_model(noise=flat_noise(mirrors=10e-12))
    assert model.input_noise(10, 1e3)[0] == pytest.approx(math.hypot(1400 * 10e-12, 3.86e-9), rel=0.01)


def test_output_stage_noise_is_held_down_by_the_loop():
    frequency = np.array([1e3, 1e9])
    quiet = ideal_model(noise=flat_noise()).output_noise(10, frequency)
    loud = ideal_model(noise=flat_noise(output=1e-6)).output_noise(10, frequency)
    added = np.sqrt(loud ** 2 - quiet ** 2)
    # (R2 + G Rinv) / T at 1 kHz, with T = 1 / (s Cz)
    assert added[0] == pytest.approx(1e-6 * 14e3 * 2 * math.pi * 1e3 * 0.5e-12, rel=0.01)
    assert added[1] == pytest.approx(1e-6, rel=0.05)


def test_integrated_noise_of_a_flat_density():
    model = ideal_model(settings={10: ideal_setting(cz=1e-18)}, noise=flat_noise(buffer=10e-9))
    density = 10 * math.hypot(10e-9, 3.86e-9)
    assert model.integrated_noise(10, 1e3, 1e6) == pytest.approx(density * math.sqrt(1e6 - 1e3), rel=0.01)


def test_noise_outside_its_band_fails():
    model = ideal_model(noise=flat_noise())
    with pytest.raises(ModelError):
        model.output_noise(10, np.array([1e11]))


# bandwidth measurement

def test_bandwidth_of_a_single_pole():
    assert bandwidth(FREQUENCY, single_pole(FREQUENCY, 10, 3e7)) == pytest.approx(3e7 * BELOW, rel=0.001)
    assert bandwidth(FREQUENCY, single_pole(FREQUENCY, 10, 3e6)) == pytest.approx(3e6 * BELOW, rel=0.001)


def notch(frequency, at_hz, depth):
    s = laplace(frequency) / (2 * math.pi * at_hz)
    return (1 + s * s + depth * s) / (1 + s * s + s)


def test_bandwidth_is_the_last_falling_crossing_after_a_notch():
    response = single_pole(FREQUENCY, 10, 5e7) * notch(FREQUENCY, 2e6, 0.1)
    assert bandwidth(FREQUENCY, response) == pytest.approx(5e7, rel=0.02)


def test_bandwidth_is_the_last_falling_crossing_after_a_resonance():
    # falls through -3 dB near 5 MHz, comes back above it near 30 MHz and falls again
    response = single_pole(FREQUENCY, 10, 1e7) * second_order(FREQUENCY, 1, 3e7, 5)
    found = bandwidth(FREQUENCY, response)
    assert 3e7 < found < 4e7


@pytest.mark.parametrize("response", [np.full(241, 10.0), np.full(241, np.nan)])
def test_bandwidth_fails_without_a_crossing(response):
    with pytest.raises(ModelError):
        bandwidth(FREQUENCY, response)


def test_bandwidth_fails_below_its_reference():
    with pytest.raises(ModelError):
        bandwidth(FREQUENCY, single_pole(FREQUENCY, 10, 1e7), reference_hz=1e2)


# fits of the block results

@pytest.mark.parametrize("gain", [0.95, -0.99])
def test_fit_pole(gain):
    found = extract.fit_pole(FREQUENCY, single_pole(FREQUENCY, gain, 1.5e8))
    assert found == pytest.approx((gain, 1.5e8), rel=1e-4)


def test_fit_second_order():
    found = extract.fit_second_order(FREQUENCY, second_order(FREQUENCY, -0.99, 1.2e8, 0.44))
    assert found == pytest.approx((-0.99, 1.2e8, 0.44), rel=1e-4)


def test_fit_lead_lag():
    s = laplace(FREQUENCY)
    impedance = 500 * (1 + s / (2 * math.pi * 6e7)) / (1 + s / (2 * math.pi * 9e7))
    assert extract.fit_lead_lag(FREQUENCY, impedance) == pytest.approx((500, 6e7, 9e7), rel=1e-4)


def test_fit_branch_and_stage():
    s = laplace(FREQUENCY)
    branch = 1 / (7e3 + 1 / (s * 0.38e-12))
    assert extract.fit_branch(FREQUENCY, branch) == pytest.approx((7e3, 0.38e-12), rel=1e-4)
    stage = s * 95e-15 * (1 + s * 0.4e-9)
    assert extract.fit_stage(FREQUENCY, stage) == pytest.approx((95e-15, 0.4e-9), rel=1e-4)


def test_fit_lagging_capacitance():
    admittance = laplace(FREQUENCY) * single_pole(FREQUENCY, 180e-15, 1.1e8)
    assert extract.fit_lagging_capacitance(FREQUENCY, admittance) == pytest.approx((180e-15, 1.1e8), rel=1e-4)


def test_value_at_outside_the_table_fails():
    with pytest.raises(ModelError):
        extract.value_at(FREQUENCY, FREQUENCY, 10.0)


SERVO_FREQUENCY = np.logspace(1, 8, 141)


def test_crossover_of_an_integrator_with_a_second_pole():
    loop = single_pole(SERVO_FREQUENCY, 3000, 1e5 / 3000) * single_pole(SERVO_FREQUENCY, 1, 3e5)
    fc, margin = extract.crossover(SERVO_FREQUENCY, loop)
    assert fc == pytest.approx(1e5 / math.sqrt(1 + (fc / 3e5) ** 2), rel=0.002)
    assert margin == pytest.approx(90 - math.degrees(math.atan(fc / 3e5)), abs=0.2)


def test_crossover_is_the_first_falling_crossing():
    # unity at 100 kHz, then a resonance on a grid point lifts it above unity again at 20 MHz
    loop = single_pole(SERVO_FREQUENCY, 3000, 1e5 / 3000) * second_order(SERVO_FREQUENCY, 1, 10 ** 7.3, 500)
    assert extract.crossover(SERVO_FREQUENCY, loop)[0] == pytest.approx(1e5, rel=0.002)
    # and the other way round: a notch takes it below unity near 1 kHz, ahead of its crossover
    s = laplace(SERVO_FREQUENCY) / (2 * math.pi * 1e3)
    notched = loop * (1 + s * s + 0.001 * s) / (1 + s * s + s)
    assert extract.crossover(SERVO_FREQUENCY, notched)[0] < 1.2e3


def test_crossover_fails_without_one():
    with pytest.raises(ModelError):
        extract.crossover(SERVO_FREQUENCY, np.full(141, 10.0 + 0j))


# reading ngspice's output

CORE_FIGURES = ["vos_v", "idp_a", "idn_a", "raw_v"]


def test_core_log():
    found = blocks.read_figures((CASES / "model_core.log").read_text(), CORE_FIGURES)
    assert found["raw_v"] == pytest.approx(25.467e-3, rel=1e-4)
    assert found["idn_a"] == pytest.approx(97.931e-6, rel=1e-4)
    assert found["vos_v"] < 0


@pytest.mark.parametrize("case", ["model_core_garbled.log", "model_core_failed.log"])
def test_garbled_or_failed_core_log_fails(case):
    with pytest.raises(blocks.BlockError):
        blocks.read_figures((CASES / case).read_text(), CORE_FIGURES)


@pytest.mark.parametrize("text", ["vos_v = 1e-3\n", "vos_v = 1e-3\nvos_v = 2e-3\nraw_v = 1\n",
                                  "vos_v = nan\nraw_v = 1\n", "vos_v = 1e-3\nError: no such vector raw_v\n"])
def test_missing_doubled_or_failed_figures_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(text, ["vos_v", "raw_v"])


def test_core_table():
    frequency, columns = blocks.read_complex(CASES / "model_core_inn.txt", ["zinn", "sp", "sn"])
    assert frequency[0] == pytest.approx(1e3)
    assert columns["zinn"][0].real == pytest.approx(504.19, rel=1e-4)
    assert columns["sn"][0].real < 0 < columns["sp"][0].real


def test_garbled_table_fails():
    with pytest.raises(blocks.BlockError, match="line 6"):
        blocks.read_complex(CASES / "model_core_inn_garbled.txt", ["zinn"])


@pytest.mark.parametrize("text", ["", " frequency a_re a_im\n",
                                  " frequency a_re a_im\n 2e3 1 0\n 1e3 1 0\n",
                                  " frequency b_re b_im\n 1e3 1 0\n 2e3 1 0\n"])
def test_empty_short_unordered_or_wrong_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_complex(path, ["a"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_complex(tmp_path / "none.txt", ["a"])


# placing the top level's instances in block decks

def placer():
    return blocks.Placer((CASES / "model_top.spice").read_text(), (CASES / "model_cells.spice").read_text())


def test_placer_renames_nets_for_a_copy():
    line = placer().line("xobuf", "_t")
    assert line == "xobuf_t vdd 0 z_t out_t sh_t sl_t pb_t ibias_t obuf"
    assert placer().line("xzcomp", "_t") == "xzcomp_t z_t g10 0 vdd zcomp"


def test_placer_parts_the_pins_that_the_top_level_joins():
    line = placer().line("xcore", ports={"EP": "ep", "VC": "vc"})
    assert line.split()[-3:] == ["ep", "vc", "core"]
    assert line.split()[12] == "ibias"


def test_placer_fails_on_unknown_instance_or_port_count():
    with pytest.raises(blocks.BlockError):
        placer().line("xnone")
    broken = blocks.Placer((CASES / "model_top.spice").read_text(), ".subckt obuf A B\n.ends\n")
    with pytest.raises(blocks.BlockError):
        broken.line("xobuf")
    with pytest.raises(blocks.BlockError):
        blocks.cell_line(placer(), "xload", "integ", {"VC": "ep"})


def test_decks_use_the_signoff_files_and_one_thread():
    decks = [blocks.obuf_deck(placer(), "H.spice", "N.spice", 3.3),
             blocks.core_deck(placer(), "H.spice", "N.spice", 3.3),
             blocks.tz_deck(placer(), "H.spice", "N.spice", 3.3, 98e-6, 97e-6, 1.62),
             blocks.amp_deck("H.spice", "N.spice", 3.3)]
    for deck in decks:
        assert ".include H.spice\n.include N.spice\n" in deck
        assert "set num_threads=1" in deck
    assert "xcore vdd 0 inp inn dpc dnc vm sen sh sl pb ibias ep vc core" in decks[1]
    assert "xload vdd 0 ep vm vdd 0 sen pb ibias integ" in decks[1]
    assert "idp_t dp_t 0 9.800000e-05" in decks[2]


def test_whole_amplifier_from_the_netlist_where_it_has_one():
    assert f".include {blocks.TOP}" in blocks.amp_deck("H.spice", "N.spice", 3.3)
    assert f".include {blocks.TOP}" not in blocks.amp_deck("H.spice", "N.spice", 3.3, whole=True)
    assert blocks.defines("* posnull\n.SUBCKT posnull VDD VSS\n.ends\n", "posnull")
    assert not blocks.defines(".subckt posnull_open VDD VSS\n.ends\n", "posnull")
    assert not blocks.defines("* .subckt posnull VDD\n", "posnull")


# the bench, from block results to figures

def write_table(path, frequency, columns):
    names = []
    values = [frequency]
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [f"{name}_re", f"{name}_im"]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    lines = [" frequency " + " ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.array(values).T]
    path.write_text("\n".join(lines) + "\n")


TRUE_BUFFER = dict(gain=0.987, natural_hz=2.2e8, quality=0.9, rinv=504.0, rinv_zero_hz=6e7,
                   rinv_pole_hz=9e7, cinn=180e-15, feed_hz=1.1e8, split_p=0.53, split_n=-0.47,
                   sense_hz=2.5e8, sense_quality=0.68, loop_dc=3000.0, crossover_hz=1.3e5,
                   offset=-73e-6, raw_offset=25e-3)
TRUE_MIRRORS = dict(gain_p=0.9985, natural_p_hz=1.2e8, quality_p=0.44, gain_n=-0.994,
                    natural_n_hz=1.85e8, quality_n=0.44, offset_current=4e-9)
TRUE_SETTINGS = {10: dict(cz=0.38e-12), 50: dict(cz=0.13e-12), 100: dict(cz=0.13e-12)}


def true_model():
    buffer = Buffer(**TRUE_BUFFER)
    mirrors = Mirrors(**TRUE_MIRRORS)
    settings = {gain: Setting(gain=gain, r1=1004.0, r2=(gain - 1) * 1004.0 + 40, rt=17e6, rz=7e3,
                              cz=values["cz"], cp=97e-15, lag=0.4e-9, a=0.947, output_hz=1.6e8)
                for gain, values in TRUE_SETTINGS.items()}
    return Model(buffer, mirrors, settings)


def write_block_results(folder):
    """Block tables and figures as the decks would leave them for the true model."""
    model = true_model()
    buffer, mirrors = model.buffer, model.mirrors
    f = np.logspace(3, 9, 121)
    s = laplace(f)
    kp = second_order(f, mirrors.gain_p, mirrors.natural_p_hz, mirrors.quality_p)
    kn = second_order(f, mirrors.gain_n, mirrors.natural_n_hz, mirrors.quality_n)
    sensing = buffer.sensing(f)
    sp, sn = buffer.split_p * sensing, buffer.split_n * sensing
    kz = sp * kp + sn * kn
    b = buffer.open_gain(f)
    write_table(folder / "core_gain.txt", f, {"b": b, "fz": buffer.feedthrough(f) * b * kz})
    write_table(folder / "core_inn.txt", f, {"zinn": buffer.inverting_impedance(f, servo=False),
                                             "sp": sp, "sn": sn, "kz": kz})
    servo_f = np.logspace(1, 8, 141)
    write_table(folder / "core_servo.txt", servo_f, {"loop": buffer.servo_loop(servo_f) + 0j})
    for gain, setting in model.settings.items():
        stage = 1 / (1 / setting.rt + s * setting.cp * (1 + s * setting.lag))
        write_table(folder / f"tz_g{gain}.txt", f, {"zt": setting.transimpedance(f), "zp": stage,
                                                    "kp": kp, "kn": kn})
        write_table(folder / f"obuf_g{gain}.txt", f, {"a": setting.output_stage(f)})
    noise_f = np.logspace(3, 9, 61)
    write_table(folder / "core_noise.txt", noise_f, {"inoise_spectrum": np.full(61, 12e-9)})
    write_table(folder / "tz_noise.txt", noise_f, {"onoise_spectrum": np.full(61, 6e-12)})
    write_table(folder / "obuf_noise.txt", noise_f, {"onoise_spectrum": np.full(61, 5e-9)})
    figures = {"core": {"vos_v": buffer.offset, "raw_v": buffer.raw_offset, "idp_a": 98e-6, "idn_a": 98e-6},
               "tz": {"dz_a": mirrors.offset_current}, "obuf": {}}
    for gain, setting in model.settings.items():
        figures["obuf"].update({f"r1_g{gain}": setting.r1, f"r2_g{gain}": setting.r2})
    return model, figures


def test_bench_recovers_the_model_from_its_block_results(tmp_path):
    truth, figures = write_block_results(tmp_path)
    model, margin = bench.build(tmp_path, figures, 27.0)
    assert model.buffer.rinv == pytest.approx(504.0, rel=1e-3)
    assert model.settings[10].cz == pytest.approx(0.38e-12, rel=1e-3)
    assert model.settings[100].cz == pytest.approx(0.13e-12, rel=1e-3)
    ratio = truth.mirrors.dc_ratio(truth.buffer)
    assert model.mirrors.dc_ratio(model.buffer) == pytest.approx(ratio, rel=1e-3)
    assert model.buffer.crossover_hz == pytest.approx(1.3e5, rel=0.002)
    assert margin == pytest.approx(90, abs=0.5)
    for gain in (10, 50, 100):
        assert model.bandwidth(gain) == pytest.approx(truth.bandwidth(gain), rel=0.002)
    printed = bench.figures(model, margin, simulated_hz=truth.bandwidth(10) / 1.1)
    assert printed["bw_err_pct"] == pytest.approx(10.0, rel=0.01)
    assert printed["model_bw_g10_mhz"] > printed["model_bw_g100_mhz"]


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bench_fails_on_a_missing_or_garbled_block_result(tmp_path, damage):
    _, figures = write_block_results(tmp_path)
    table = tmp_path / "tz_g100.txt"
    if damage == "missing":
        table.unlink()
    else:
        lines = table.read_text().splitlines()
        table.write_text("\n".join(lines[:40] + [lines[40][:30]] + lines[41:]) + "\n")
    with pytest.raises(blocks.BlockError):
        bench.build(tmp_path, figures, 27.0)


def test_bench_fails_on_a_missing_block_figure(tmp_path):
    _, figures = write_block_results(tmp_path)
    del figures["tz"]["dz_a"]
    with pytest.raises(blocks.BlockError, match="dz_a"):
        bench.build(tmp_path, figures, 27.0)


def test_bench_exits_nonzero_without_its_environment(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def fake_ngspice(returncode, output):
    def run(*arguments, **options):
        return subprocess.CompletedProcess(arguments, returncode, output, "")
    return run


@pytest.mark.parametrize("returncode, output", [(1, "vos_v = 1e-3\n"), (0, "Error: no such vector vos_v\n"),
                                                (0, "nothing printed\n")])
def test_deck_run_that_fails_or_prints_nothing_fails(tmp_path, monkeypatch, returncode, output):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(returncode, output))
    with pytest.raises(blocks.BlockError):
        bench.run(tmp_path, "core", "title\n.end\n", ["vos_v"])
    assert (tmp_path / "core.sp").is_file()


def test_deck_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(blocks.BlockError, match="ngspice"):
        bench.run(tmp_path, "core", "title\n.end\n", ["vos_v"])
