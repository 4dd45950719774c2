#!/usr/bin/env python3
"""Datasheet plots and result tables of posnull, made from one sign-off run folder."""
import argparse
import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.M)
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_hot": "tab:orange",
           "fs_cold": "tab:green"}
SIZE = (6.4, 4.2)
DPI = 100
LAYOUTS = [ROOT / "doc" / "posnull_layout.png", ROOT / "doc" / "core_layout.png"]

# OUT - REF beyond which a SEN-low offset sample was not nulled
NULLED_MV = 20


class InputError(Exception):
    """A missing or garbled input, named in the message."""


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split(",")[0].strip()


# inputs

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}: first line is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise InputError(f"{path}, line {number}: expected {len(VALUES_HEADER)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise InputError(f"{path}, line {number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}, line {number}: value {fields[2]!r} is not finite")
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    return values


def read_config(path, root=ROOT):
    """Rows, corners and benches of a signoff configuration and the files that it includes."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    specs, corners, benches = [], [], {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_specs, more_corners, more_benches = read_config(root / name, root)
        specs += more_specs
        corners += more_corners
        benches.update(more_benches)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise InputError(f"{path}: a [[spec]] lacks its name or its BENCH.NAME figure")
        if "min" not in spec and "max" not in spec:
            raise InputError(f"{path}: row {spec['name']} has no limit")
        specs.append(spec)
    corners += [corner["name"] for corner in data.get("corner", [])]
    benches.update({bench["name"]: bench.get("deck", "") for bench in data.get("bench", [])})
    return specs, corners, benches


def read_figures(path, names):
    """Figures that a deck printed as 'name = number' in its run.log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    printed = dict(FIGURE.findall(path.read_text(errors="replace")))
    figures = {}
    for name in names:
        if name not in printed:
            raise InputError(f"{path}: no figure {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise InputError(f"{path}: {name} = {printed[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise InputError(f"{path}: {name} = {printed[name]} is not finite")
    return figures


def read_columns(path, names, least_rows=10):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0]
    absent = [name for name in names if name not in header]
    if absent:
        raise InputError(f"{path}: no column {', '.join(absent)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise InputError(f"{path}, line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}, line {number}: not a number") from None
    if len(rows) < least_rows:
        raise InputError(f"{path}: {len(rows)} data lines, at least {least_rows} expected")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in [header[0]] + list(names)}


def netlist_label(folder):
    """'schematic', or the cells that the run simulated from their layout, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise InputError(f"{path}: missing")
    cells = EXTRACTED.findall(path.read_text(errors="replace"))
    if "posnull" in cells:
        return "whole amplifier extracted"
    return f"{' and '.join(cells)} extracted" if cells else "schematic"


# the row table

def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, values):
    """The value nearest its limit or furthest beyond it; the first one on a tie."""
    return min(values, key=lambda value: margin(spec, value.value))


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"within ±{number(high)}" if low == -high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = f"at most {number(high)}"
    return text + unit + (" (stretch)" if spec.get("stretch") else "")


def netlist_text(values, labels, bench):
    kinds = {value.netlist for value in values}
    # signoff writes "schematic", "layout" or "configured" (extracted netlists that the configuration
    # names); the run's cells.spice says which cells were extracted
    if len(kinds) == 1 and kinds <= {"schematic", "layout", "configured"} and bench in labels:
        return labels[bench]
    return ", ".join(sorted(kinds))


def row_table(specs, values, labels, benches):
    """Lines of the rows' list-table: limit, typical, worst and its corner, netlist, bench."""
    rows = []
    for spec in specs:
        mine = [value for value in values if value.row == spec["name"]]
        bench = spec["figure"].split(".")[0]
        deck = benches.get(bench, bench)
        if not mine:
            rows.append([spec["name"], limit_text(spec), "", "no value in this run", "", "", deck])
            continue
        unit = f" {mine[0].unit}" if mine[0].unit else ""
        typical = sorted(value.value for value in mine if value.corner == "tt")
        typical_text = " to ".join(number(value) for value in typical) + (unit if typical else "")
        found = worst(spec, mine)
        worst_text = number(found.value) + unit + (", unmet" if margin(spec, found.value) < 0 else "")
        rows.append([spec["name"], limit_text(spec), typical_text, worst_text, found.corner,
                     netlist_text(mine, labels, bench), deck])
    return list_table(["row", "limit", "tt", "worst", "corner", "netlist", "bench"], rows)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


# run folders

class Run:
    """One sign-off run folder: spec/values.csv and a folder per bench and corner."""

    def __init__(self, folder, config, partial=False, name=None):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self.specs, self.corners, self.benches = read_config(config)
        self.partial = partial
        self.name = name or self.default_name()

    def default_name(self):
        report = self.folder / "report.json"
        if report.is_file():
            return f"signoff run signoff/{self.folder.name}.toml"
        return f"signoff runs in {self.folder}"

    def expected(self, bench):
        corners, samples = set(), 0
        for spec in self.specs:
            if spec["figure"].split(".")[0] == bench:
                corners.update(spec.get("corners", self.corners))
                samples = max(samples, spec.get("samples", 0))
        return [corner for corner in self.corners if corner in corners], samples

    def folders(self, bench):
        """Corner -> run folder, or corner -> sample folders for a bench with mismatch samples."""
        top = self.spec / bench
        if not top.is_dir():
            raise InputError(f"{top}: missing")
        corners, samples = self.expected(bench)
        found = {}
        for path in sorted(top.iterdir(), key=lambda path: (len(path.name), path.name)):
            match = SAMPLE.match(path.name)
            if samples and match:
                found.setdefault(match.group(1), []).append(path)
            elif not samples and path.is_dir():
                found[path.name] = path
        missing = [corner for corner in corners if corner not in found
                   or (samples and len(found[corner]) < samples)]
        if missing and not self.partial:
            raise InputError(f"{top}: no complete run at {', '.join(missing)}")
        ordered = {corner: found[corner] for corner in self.corners if corner in found}
        if not ordered:
            raise InputError(f"{top}: no run at any corner")
        return ordered

    def label(self, bench):
        first = next(iter(self.folders(bench).values()))
        return netlist_label(first[0] if isinstance(first, list) else first)

    def where(self, bench):
        corners = list(self.folders(bench))
        listed = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
        return f"bench {bench} at {listed}, {self.label(bench)}"

    def source(self, bench):
        return f"{self.name}, {self.where(bench)}"


# figures read from the run logs

def offset_samples(run):
    """Corner -> (SEN high, SEN low) arrays of the offset in mV over the mismatch samples."""
    samples = {}
    for corner, paths in run.folders("offset").items():
        figures = []
        for path in paths:
            figures.append(read_figures(path / "run.log", ["vos_mv", "vos_off_mv", "out_off_mv"]))
            if abs(figures[-1]["out_off_mv"]) > NULLED_MV:
                raise InputError(f"{path / 'run.log'}: OUT sits {figures[-1]['out_off_mv']:.1f} mV from REF "
                                 "with SEN low, so the nulling loop did not reach the raw offset")
        samples[corner] = (np.array([figure["vos_mv"] for figure in figures]),
                           np.array([figure["vos_off_mv"] for figure in figures]))
    return samples


def three_sigma(values):
    """Mean and 3 sigma (sample deviation) of an array of at least two values."""
    if len(values) < 2:
        raise InputError("a spread needs at least two samples")
    return float(np.mean(values)), 3 * float(np.std(values, ddof=1))


def bench_figures(run, bench, names):
    return {corner: read_figures(folder / "run.log", names)
            for corner, folder in run.folders(bench).items()}


def side_by_side(run):
    offsets = offset_samples(run)
    gain = bench_figures(run, "gain", ["err_pct", "err_off_pct"])
    ac = bench_figures(run, "ac", ["err_1m_pct", "err_1m_off_pct"])
    psrr = bench_figures(run, "psrr", ["psrr_1k_db", "psrr_off_1k_db", "psrr_1m_db", "psrr_off_1m_db"])

    def spread(values):
        mean, sigma3 = three_sigma(values)
        return f"{mean:.2f} ± {sigma3:.2f}"

    def pick(table, corner, name, digits):
        return f"{table[corner][name]:.{digits}f}" if corner in table else "not run"

    errors, rejection = [], []
    for corner in run.corners:
        if corner in offsets:
            on, off = spread(offsets[corner][0]), spread(offsets[corner][1])
        else:
            on = off = "not run"
        errors.append([corner, on, off, pick(gain, corner, "err_pct", 2), pick(gain, corner, "err_off_pct", 2),
                       pick(ac, corner, "err_1m_pct", 2), pick(ac, corner, "err_1m_off_pct", 2)])
        rejection.append([corner] + [pick(psrr, corner, name, 1) for name in
                                     ("psrr_1k_db", "psrr_off_1k_db", "psrr_1m_db", "psrr_off_1m_db")])
    return errors, rejection


def ranges(run):
    swing = bench_figures(run, "swing", ["out_lo_v", "out_hi_v"])
    rows = []
    for corner, figures in swing.items():
        low, high = figures["out_lo_v"], figures["out_hi_v"]
        # the swing bench runs at gain 10 only
        rows.append([corner, f"{low:+.2f} to {high:+.2f}",
                     f"{1000 * low / 10:+.1f} to {1000 * high / 10:+.1f}"])
    return rows


# tables file

def write_tables(run, path):
    """The generated part of the datasheet, in parts that doc/datasheet.rst includes one by one."""
    values = read_values(run.spec / "values.csv")
    benches_in_rows = sorted({spec["figure"].split(".")[0] for spec in run.specs})
    labels = {bench: run.label(bench) for bench in benches_in_rows if (run.spec / bench).is_dir()}
    errors, rejection = side_by_side(run)
    try:
        shown = Path(run.folder).resolve().relative_to(ROOT)
    except ValueError:
        shown = run.folder
    lines = [f".. Generated by doc/plots.py from {shown}/spec/values.csv and the run folders beside it; "
             "edit the script, not this file.", ""]

    lines += [".. part rows", "", f"Values from {run.name}.", ""]
    held = [run.where(bench).rsplit(",", 1)[0] for bench in labels]
    if run.partial:
        lines += ["This run was read as a partial one, so each worst value is taken over the corners that it "
                  f"holds ({'; '.join(held)}).", ""]
    lines += row_table(run.specs, values, labels, run.benches) + [""]

    lines += [".. part servo", "",
              f"From {run.name}: {run.where('offset')}; {run.where('gain')}; {run.where('ac')}.", ""]
    lines += list_table(["corner", "offset, SEN high (mV, mean ± 3 sigma)", "offset, SEN low (mV, mean ± 3 sigma)",
                         "DC gain error, SEN high (%)", "DC gain error, SEN low (%)",
                         "error at 1 MHz, SEN high (%)", "error at 1 MHz, SEN low (%)"], errors) + [""]

    lines += [".. part rejection", "", f"From {run.source('psrr')}.", ""]
    lines += list_table(["corner", "1 kHz, SEN high (dB)", "1 kHz, SEN low (dB)",
                         "1 MHz, SEN high (dB)", "1 MHz, SEN low (dB)"], rejection) + [""]

    lines += [".. part ranges", "", f"From {run.source('swing')}.", ""]
    lines += list_table(["corner", "output around REF (V)", "input at gain 10 (mV)"], ranges(run)) + [""]

    lines += [".. part sources", ""]
    for plot, bench in SOURCES.items():
        lines.append(f".. |{plot}_source| replace:: {run.source(bench)}")
    lines += ["", ".. part end", ""]
    Path(path).write_text("\n".join(lines))


# plots

def figure(rows=1, columns=1):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, layout="constrained")


def save(fig, folder, name):
    # a palette of 256 colours keeps every plot well under 60 kB
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=256).save(Path(folder) / f"{name}.png", optimize=True)


def style(axis, xlabel, ylabel, log_x=False):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if log_x:
        axis.set_xscale("log")
    axis.grid(True, which="both", linewidth=0.3)


def plot_closed_loop(run, folder):
    fig, axis = figure()
    for corner, path in run.folders("ac").items():
        curves = read_columns(path / "ac_curves.txt", ["g10_db", "g50_db", "g100_db", "g10_off_db"])
        width, alpha = (1.6, 1.0) if corner == "tt" else (0.7, 0.6)
        for name, colour, gain in (("g10_db", "tab:blue", 10), ("g50_db", "tab:green", 50),
                                   ("g100_db", "tab:red", 100)):
            axis.plot(curves["frequency"], curves[name], color=colour, linewidth=width, alpha=alpha,
                      label=f"gain {gain}" if corner == "tt" else None)
        if corner == "tt":
            axis.plot(curves["frequency"], curves["g10_off_db"], "k--", linewidth=1,
                      label="gain 10, SEN low")
    axis.set_xlim(1e3, 1e9)
    axis.set_ylim(0, 46)
    style(axis, "frequency (Hz)", "OUT / INP (dB)", log_x=True)
    axis.legend(loc="lower left", fontsize=8, title="tt bold, other corners thin", title_fontsize=8)
    save(fig, folder, "closed_loop")


def plot_offset(run, folder):
    samples = offset_samples(run)
    fig, (left, right) = figure(1, 2)
    for axis, index, title in ((left, 0, "SEN high (servo on)"), (right, 1, "SEN low (servo off)")):
        every = np.concatenate([pair[index] for pair in samples.values()])
        width = max(0.5 * float(np.median([np.std(pair[index]) for pair in samples.values()])), 1e-3)
        count = min(int(np.ptp(every) / width) + 1, 200)
        bins = np.linspace(every.min() - width / 2, every.max() + width / 2, count + 1)
        for corner, pair in samples.items():
            axis.hist(pair[index], bins=bins, histtype="step", color=COLOURS.get(corner), label=corner)
        axis.set_title(title, fontsize=9)
        axis.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
        style(axis, "input offset (mV)", "samples")
    left.legend(fontsize=7)
    save(fig, folder, "offset_histogram")


def plot_settling(run, folder):
    fig, axis = figure()
    for corner, path in run.folders("settle").items():
        final = read_figures(path / "run.log", ["vos_final"])["vos_final"]
        curves = read_columns(path / "settle_vos.txt", ["vos"])
        error = np.maximum(np.abs(curves["vos"] - final), 1e-4)
        axis.plot(curves["time"] * 1e6, error, color=COLOURS.get(corner), linewidth=1, label=corner)
    axis.axhline(1, color="grey", linestyle=":", linewidth=1)
    axis.axvline(20, color="grey", linestyle=":", linewidth=1)
    axis.set_yscale("log")
    axis.set_ylim(1e-4, 1e3)
    style(axis, "time after the supply starts to rise (us)", "|offset - final offset| (mV)")
    axis.legend(fontsize=8)
    save(fig, folder, "settling")


def plot_step(run, folder):
    fig, (edge, tail) = figure(1, 2)
    for corner, path in run.folders("func").items():
        wave = read_columns(path / "func_wave.txt", ["dout", "douto"], least_rows=100)
        time = wave["time"] * 1e6
        near = (time >= 29.95) & (time <= 30.3)
        after = (time >= 30.0) & (time <= 34.9)
        if near.sum() < 10 or after.sum() < 10:
            raise InputError(f"{path / 'func_wave.txt'}: too few points after the step at 30 us")
        traces = [("dout", "-", corner)] + ([("douto", "--", "tt, SEN low")] if corner == "tt" else [])
        for name, line, label in traces:
            before = np.interp(29.95, time, wave[name])
            final = np.interp(34.9, time, wave[name])
            colour = "black" if name == "douto" else COLOURS.get(corner)
            edge.plot(time[near], wave[name][near] - before, line, color=colour, linewidth=1, label=label)
            tail.plot(time[after], 1e3 * (wave[name][after] - final), line, color=colour, linewidth=1)
    tail.set_ylim(-10, 10)
    style(edge, "time (us)", "change of OUT - REF (V)")
    style(tail, "time (us)", "OUT - its value at 34.9 us (mV)")
    edge.legend(fontsize=7)
    save(fig, folder, "step")


def plot_psrr(run, folder):
    fig, axis = figure()
    for corner, path in run.folders("psrr").items():
        curves = read_columns(path / "psrr_curves.txt", ["rejection_db", "rejection_off_db"])
        colour = COLOURS.get(corner)
        axis.plot(curves["frequency"], curves["rejection_db"], color=colour, linewidth=1.2, label=corner)
        axis.plot(curves["frequency"], curves["rejection_off_db"], color=colour, linewidth=0.8, linestyle="--")
    axis.plot([1e3, 1e6], [45, 20], "kv", markersize=6, label="limits")
    style(axis, "supply frequency (Hz)", "input-referred rejection (dB)", log_x=True)
    axis.legend(fontsize=8, title="solid SEN high, dashed SEN low", title_fontsize=8)
    save(fig, folder, "psrr")


def plot_noise(run, folder):
    fig, axis = figure()
    for corner, path in run.folders("noise").items():
        curves = read_columns(path / "noise_density.txt", ["inoise_spectrum"])
        axis.plot(curves["frequency"], curves["inoise_spectrum"] * 1e9, color=COLOURS.get(corner),
                  linewidth=1, label=corner)
    axis.plot([1e6], [15], "kv", markersize=6, label="stretch limit")
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    style(axis, "frequency (Hz)", "input noise (nV/rtHz)", log_x=True)
    axis.legend(fontsize=8)
    save(fig, folder, "noise")


def plot_ranges(run, folder):
    fig, (left, right) = figure(1, 2)
    for corner, path in run.folders("swing").items():
        curves = read_columns(path / "swing_transfer.txt", ["din", "dout", "gain"])
        colour = COLOURS.get(corner)
        left.plot(curves["din"] * 1e3, curves["dout"], color=colour, linewidth=1, label=corner)
        right.plot(curves["dout"], curves["gain"], color=colour, linewidth=1)
    right.axhspan(9.9, 10.1, color="grey", alpha=0.25, linewidth=0)
    right.set_ylim(8, 10.5)
    style(left, "INP - REF (mV)", "OUT - REF (V)")
    style(right, "OUT - REF (V)", "incremental gain")
    left.legend(fontsize=7)
    save(fig, folder, "ranges")


def plot_power(run, folder):
    settled = bench_figures(run, "settle", ["p_mw"])
    fig, axis = figure()
    corners = list(settled)
    heights = [settled[corner]["p_mw"] for corner in corners]
    axis.bar(corners, heights, color=[COLOURS.get(corner) for corner in corners], width=0.5, alpha=0.8)
    for place, height in enumerate(heights):
        axis.annotate(f"{height:.2f}", (place, height), xytext=(0, 9), textcoords="offset points",
                      ha="center", fontsize=8)
    power = bench_figures(run, "power", ["p_mw"])
    if "tt" in power:
        axis.plot(["tt"], [power["tt"]["p_mw"]], "w*", markeredgecolor="black", markersize=9,
                  label="power bench, tt")
        axis.legend(fontsize=8, loc="lower right")
    axis.axhline(5, color="grey", linestyle=":", linewidth=1)
    axis.set_ylim(0, 5.5)
    axis.set_axisbelow(True)
    style(axis, "corner", "supply power (mW)")
    save(fig, folder, "power")


def plot_layout(run, folder):
    for layout in LAYOUTS:
        if not layout.is_file():
            raise InputError(f"{layout}: missing")
        with Image.open(layout) as picture:
            height = int(SIZE[1] * DPI)
            width = round(picture.width * height / picture.height)
            small = picture.convert("RGB").resize((width, height), Image.LANCZOS)
        # the drawn layers need fewer colours than the plots to stay small
        small.quantize(colors=64).save(Path(folder) / layout.name, optimize=True)


PLOTS = {"closed_loop": plot_closed_loop, "offset_histogram": plot_offset, "settling": plot_settling,
         "step": plot_step, "psrr": plot_psrr, "noise": plot_noise, "ranges": plot_ranges,
         "power": plot_power, "layouts": plot_layout}
SOURCES = {"closed_loop": "ac", "offset_histogram": "offset", "settling": "settle", "step": "func",
           "psrr": "psrr", "noise": "noise", "ranges": "swing", "power": "settle"}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=ROOT / "build" / "signoff" / "posnull", type=Path,
                        help="sign-off run folder, holding spec/values.csv and spec/BENCH/CORNER")
    parser.add_argument("--config", default=ROOT / "signoff" / "posnull.toml", type=Path)
    parser.add_argument("--plots", default=ROOT / "doc" / "plots", type=Path, help="folder for the PNG files")
    parser.add_argument("--table", default=ROOT / "doc" / "datasheet_table.rst", type=Path)
    parser.add_argument("--run", help="how the run was made, for the captions (default from its folder)")
    parser.add_argument("--partial", action="store_true",
                        help="accept a run that lacks some corners or samples, while working")
    options = parser.parse_args(arguments)

    try:
        run = Run(options.folder, options.config, options.partial, options.run)
        write_tables(run, options.table)
        Path(options.plots).mkdir(parents=True, exist_ok=True)
        for plot in PLOTS.values():
            plot(run, options.plots)
    except InputError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
