#!/usr/bin/env python3
"""Model bench: the block decks at one corner, the model built from them, and its gain-10 bandwidth."""
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import extract  # noqa: E402
from posnull_model import Model, ModelError, settling_time  # noqa: E402

ENVIRONMENT = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
TIMEOUT_S = 900
SWEEP = [10, 20, 30, 50, 70, 100]
# the settle row counts 20 us from the supply's edge, and the bias is up about 2 us later
SETTLE_FROM_S = 2e-6
SETTLE_AT_S = 20e-6

# figures that each deck prints, and those of them that the model takes
FIGURES = {
    "obuf": [f"r{index}_g{gain}" for gain in blocks.GAINS for index in (1, 2)] + ["zq_v"],
    "core": ["vos_v", "idp_a", "idn_a", "raw_v"],
    "tz": ["dz_a"],
    "amp": ["sim_bw_hz"],
}
MODEL_FIGURES = {
    "obuf": [f"r{index}_g{gain}" for gain in blocks.GAINS for index in (1, 2)],
    "core": ["vos_v", "raw_v"],
    "tz": ["dz_a"],
}


def run(folder, name, text, figures=()):
    """Runs one deck in folder; returns its printed figures."""
    for output in blocks.OUTPUTS[name]:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise blocks.BlockError(f"{name}: ngspice ran past {TIMEOUT_S} s")
    except FileNotFoundError:
        raise blocks.BlockError("ngspice not found")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise blocks.BlockError(f"{name}: ngspice exited with {result.returncode}")
    try:
        return blocks.read_figures(log.read_text(), figures)
    except blocks.BlockError as error:
        raise blocks.BlockError(f"{name}: {error}")


def simulate(folder, header, netlist, vdd):
    cells_text = Path(netlist).read_text()
    placer = blocks.Placer(blocks.TOP.read_text(), cells_text)
    results = {}
    results["obuf"] = run(folder, "obuf", blocks.obuf_deck(placer, header, netlist, vdd), FIGURES["obuf"])
    results["core"] = run(folder, "core", blocks.core_deck(placer, header, netlist, vdd), FIGURES["core"])
    core, obuf = results["core"], results["obuf"]
    tz = blocks.tz_deck(placer, header, netlist, vdd, core["idp_a"], core["idn_a"], obuf["zq_v"])
    results["tz"] = run(folder, "tz", tz, FIGURES["tz"])
    results["amp"] = run(folder, "amp", blocks.amp_deck(header, netlist, vdd, blocks.defines(cells_text, "posnull")),
                         FIGURES["amp"])
    return results


def build(folder, results, temperature):
    for block, names in MODEL_FIGURES.items():
        missing = [name for name in names if name not in results.get(block, {})]
        if missing:
            raise blocks.BlockError(f"{block}: no {', '.join(missing)}")

    def table(name, prefixes):
        return blocks.read_complex(folder / name, prefixes)

    buffer, margin = extract.buffer(results["core"], table("core_gain.txt", ["b", "fz"]),
                                    table("core_inn.txt", ["zinn", "sp", "sn", "kz"]),
                                    table("core_servo.txt", ["loop"]))
    mirrors = extract.mirrors(results["tz"], table("tz_g10.txt", ["kp", "kn"]))
    settings = {}
    for gain in blocks.GAINS:
        obuf = results["obuf"]
        settings[gain] = extract.setting(gain, obuf[f"r1_g{gain}"], obuf[f"r2_g{gain}"],
                                         table(f"tz_g{gain}.txt", ["zt", "zp"]),
                                         table(f"obuf_g{gain}.txt", ["a"]))
    noise = extract.noise(blocks.read_table(folder / "core_noise.txt", ["inoise_spectrum"]),
                          blocks.read_table(folder / "tz_noise.txt", ["onoise_spectrum"]),
                          blocks.read_table(folder / "obuf_noise.txt", ["onoise_spectrum"]),
                          temperature)
    return Model(buffer, mirrors, settings, noise), margin


def figures(model, margin, simulated_hz):
    buffer, mirrors, g10 = model.buffer, model.mirrors, model.settings[10]
    printed = {
        "b_open": buffer.gain,
        "b_closed_1k": abs(buffer.closed_gain([1e3])[0]),
        "f_buffer_mhz": buffer.natural_hz / 1e6,
        "q_buffer": buffer.quality,
        "rinv_ohm": buffer.rinv,
        "rinv_closed_1k_ohm": abs(buffer.inverting_impedance([1e3])[0]),
        "f_rinv_zero_mhz": buffer.rinv_zero_hz / 1e6,
        "f_rinv_pole_mhz": buffer.rinv_pole_hz / 1e6,
        "cinn_ff": buffer.cinn * 1e15,
        "f_feed_mhz": buffer.feed_hz / 1e6,
        "split_p": buffer.split_p,
        "split_n": buffer.split_n,
        "f_sense_mhz": buffer.sense_hz / 1e6,
        "q_sense": buffer.sense_quality,
        "k_mirror": mirrors.dc_ratio(buffer),
        "k_p": mirrors.gain_p,
        "k_n": mirrors.gain_n,
        "f_mirror_p_mhz": mirrors.natural_p_hz / 1e6,
        "q_mirror_p": mirrors.quality_p,
        "f_mirror_n_mhz": mirrors.natural_n_hz / 1e6,
        "q_mirror_n": mirrors.quality_n,
        "rt_kohm": g10.rt / 1e3,
        "rz_kohm": g10.rz / 1e3,
        "cz_pf": g10.cz * 1e12,
        "cz_g100_pf": model.settings[100].cz * 1e12,
        "cp_ff": g10.cp * 1e15,
        "lag_z_ps": g10.lag * 1e12,
        "a_obuf": g10.a,
        "f_out_mhz": g10.output_hz / 1e6,
        "r1_ohm": g10.r1,
        "r2_g10_kohm": g10.r2 / 1e3,
        "servo_fc_khz": buffer.crossover_hz / 1e3,
        "servo_pm_deg": margin,
        "servo_dc_db": 20 * math.log10(buffer.loop_dc),
    }
    for gain, value in model.sweep(SWEEP).items():
        printed[f"model_bw_g{gain}_mhz"] = value / 1e6
    for gain in blocks.GAINS:
        printed[f"model_gain_err_g{gain}_pct"] = model.dc_gain_error(gain)
    printed.update({
        "model_vos_mv": model.residual_offset() * 1e3,
        "model_raw_offset_mv": buffer.raw_offset * 1e3,
        "model_settle_1mv_us": settling_time(buffer.raw_offset, buffer.crossover_hz, 1e-3) * 1e6,
        "model_settle_err_uv": model.offset_after(SETTLE_AT_S - SETTLE_FROM_S) * 1e6,
        "model_vn_1m_nv": model.input_noise(10, 1e6)[0] * 1e9,
        "model_vout_noise_uv": model.integrated_noise(10, 1e3, 1e9) * 1e6,
        "sim_bw_g10_mhz": simulated_hz / 1e6,
    })
    simulated = printed["sim_bw_g10_mhz"]
    printed["bw_err_pct"] = 100 * (printed["model_bw_g10_mhz"] - simulated) / simulated
    return printed


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"model bench: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        results = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
        model, margin = build(folder, results, temperature)
        printed = figures(model, margin, results["amp"]["sim_bw_hz"])
    except (blocks.BlockError, ModelError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
