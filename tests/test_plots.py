import dataclasses
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def table(values_file):
    specs, _, benches = plots.read_config(CASES / "limits.toml")
    values = plots.read_values(CASES / values_file)
    lines = plots.row_table(specs, values, {"offset": "core extracted", "ac": "schematic"}, benches)
    rows, cells = {}, None
    for line in lines[3:]:
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows[cells[0]] = cells
        else:
            cells.append(line[7:])
    return rows


# row table

@pytest.mark.parametrize("values_file", ["values.csv", "values_reversed.csv"])
def test_worst_of_each_row(values_file):
    rows = table(values_file)
    assert rows["offset"][3:5] == ["2.17 mV", "ss_cold"]
    assert rows["bw_g10"][3:5] == ["32.3 MHz", "ss_cold"]
    # 9.55 is nearer its limit than 10.4, though further from the middle
    assert rows["function"][3:5] == ["9.55", "ss_cold"]
    assert rows["noise_1m"][3:5] == ["18.4 nV/rtHz, unmet", "ss_cold"]


@pytest.mark.parametrize("kind", ["layout", "configured"])
def test_netlist_of_rows_on_the_layout(kind):
    specs, _, benches = plots.read_config(CASES / "limits.toml")
    values = [dataclasses.replace(value, netlist=kind) for value in plots.read_values(CASES / "values.csv")]
    lines = plots.row_table(specs, values, {"offset": "whole amplifier extracted"}, benches)
    assert "     - whole amplifier extracted" in lines
    assert f"     - {kind}" in lines


@pytest.mark.parametrize("values_file", ["values.csv", "values_reversed.csv"])
def test_limit_typical_netlist_and_bench(values_file):
    rows = table(values_file)
    assert rows["offset"][1:3] == ["within ±4 mV", "-1.79 to 1.77 mV"]
    assert rows["offset"][5:] == ["core extracted", "benches/offset.sp"]
    assert rows["bw_g10"][1:3] == ["at least 20 MHz", "43.7 MHz"]
    assert rows["bw_g10"][5] == "schematic"
    assert rows["function"][1] == "9.5 to 10.5"
    assert rows["noise_1m"][1] == "at most 15 nV/rtHz (stretch)"


def test_row_without_values():
    rows = table("values.csv")
    assert rows["model_bw"][3] == "no value in this run"


@pytest.mark.parametrize("values_file", ["values_garbled.csv", "values_short.csv", "values_header.csv",
                                         "none.csv"])
def test_bad_values_file_fails(values_file):
    with pytest.raises(plots.InputError, match=values_file):
        plots.read_values(CASES / values_file)


def test_missing_run_folder_fails_with_its_name(tmp_path, capsys):
    status = plots.main([str(tmp_path / "run"), "--config", str(CASES / "limits.toml"),
                         "--plots", str(tmp_path / "plots"), "--table", str(tmp_path / "table.rst")])
    assert status == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


def test_garbled_values_in_a_run_fail(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values_garbled.csv", tmp_path / "run" / "spec" / "values.csv")
    status = plots.main([str(tmp_path / "run"), "--config", str(CASES / "limits.toml"),
                         "--plots", str(tmp_path / "plots"), "--table", str(tmp_path / "table.rst")])
    assert status == 1
    assert "values.csv, line 9" in capsys.readouterr().err


# run folders and their files

def test_netlist_label_from_cells():
    assert plots.netlist_label(CASES / "extracted") == "core extracted"
    assert plots.netlist_label(CASES / "schematic") == "schematic"
    assert plots.netlist_label(CASES / "whole") == "whole amplifier extracted"
    with pytest.raises(plots.InputError, match="cells.spice"):
        plots.netlist_label(CASES)


def test_figures_from_run_log():
    figures = plots.read_figures(CASES / "run.log", ["bw_g10_mhz", "vos_off_mv"])
    assert figures == {"bw_g10_mhz": pytest.approx(43.74807), "vos_off_mv": pytest.approx(-39.3)}
    # a meas line is padded, so only the printed figure counts
    with pytest.raises(plots.InputError, match="no figure bw10"):
        plots.read_figures(CASES / "run.log", ["bw10"])
    with pytest.raises(plots.InputError, match="run_garbled.log"):
        plots.read_figures(CASES / "run_garbled.log", ["vos_off_mv"])
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_figures(CASES / "none.log", ["vos_off_mv"])


def test_columns_from_wrdata():
    curves = plots.read_columns(CASES / "curves.txt", ["g50_db"])
    assert len(curves["frequency"]) == 13
    assert curves["frequency"][12] == pytest.approx(1e6)
    assert curves["g50_db"][8] == pytest.approx(20 - 3.0103, abs=1e-3)
    with pytest.raises(plots.InputError, match="no column g100_db"):
        plots.read_columns(CASES / "curves.txt", ["g100_db"])
    with pytest.raises(plots.InputError, match="at least 20"):
        plots.read_columns(CASES / "curves.txt", ["g50_db"], least_rows=20)
    with pytest.raises(plots.InputError, match="curves_short.txt, line 5"):
        plots.read_columns(CASES / "curves_short.txt", ["g50_db"])
    with pytest.raises(plots.InputError, match="curves_garbled.txt, line 7"):
        plots.read_columns(CASES / "curves_garbled.txt", ["g50_db"])


def test_three_sigma_uses_the_sample_deviation():
    mean, spread = plots.three_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert spread == pytest.approx(3 * 1.2909944)
    with pytest.raises(plots.InputError):
        plots.three_sigma([1.0])


def make_runs(folder, corners, samples=0):
    for corner in corners:
        names = [f"{corner}_sample_{n}" for n in range(1, samples + 1)] if samples else [corner]
        for name in names:
            (folder / "spec" / ("offset" if samples else "ac") / name).mkdir(parents=True)


def test_a_missing_corner_fails_unless_partial(tmp_path):
    make_runs(tmp_path, ["tt", "ff_hot"])
    with pytest.raises(plots.InputError, match="ss_cold"):
        plots.Run(tmp_path, CASES / "limits.toml").folders("ac")
    found = plots.Run(tmp_path, CASES / "limits.toml", partial=True).folders("ac")
    assert list(found) == ["tt", "ff_hot"]


def test_samples_in_number_order_and_counted(tmp_path):
    make_runs(tmp_path, ["tt", "ss_cold", "ff_hot"], samples=30)
    found = plots.Run(tmp_path, CASES / "limits.toml").folders("offset")
    assert [path.name for path in found["tt"][:3]] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    assert len(found["ff_hot"]) == 30
    shutil.rmtree(tmp_path / "spec" / "offset" / "ss_cold_sample_30")
    with pytest.raises(plots.InputError, match="ss_cold"):
        plots.Run(tmp_path, CASES / "limits.toml").folders("offset")


def write_offset_runs(folder, corner, figures):
    for number, (on, off, out) in enumerate(figures, start=1):
        path = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(f"vos_mv = {on}\nsteer_mv = -52.0\nvos_off_mv = {off}\nout_off_mv = {out}\n")


def test_offset_samples_of_both_servo_states(tmp_path):
    write_offset_runs(tmp_path, "tt", [(0.5, 39.0, 1.1), (-0.5, 41.0, -1.0), (1.0, 40.0, 0.9)])
    run = plots.Run(tmp_path, CASES / "limits.toml", partial=True)
    on, off = plots.offset_samples(run)["tt"]
    assert list(on) == [0.5, -0.5, 1.0]
    assert list(off) == [39.0, 41.0, 40.0]


def test_offset_sample_that_was_not_nulled_fails(tmp_path):
    write_offset_runs(tmp_path, "tt", [(0.5, 39.0, 1.1), (-0.5, 41.0, -60.0)])
    run = plots.Run(tmp_path, CASES / "limits.toml", partial=True)
    with pytest.raises(plots.InputError, match="tt_sample_2"):
        plots.offset_samples(run)
