import os
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from kit_rules_layouts import (METAL1, METAL2, METAL3, TOPMETAL2, ACTIV, PSD, NWELL,  # noqa: E402
                               isolated_pwell, line, nplus, nwell_ring, ptap, write_gds)


def measure(gds, *extra, env=None):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "kit_rules.py"), str(gds), *extra],
                            capture_output=True, text=True, env=env, timeout=120)
    figures = {}
    for text in result.stdout.splitlines():
        if " = " in text:
            name, value = text.split(" = ")
            figures[name] = float(value)
    return result, figures


def assert_no_figures(result):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "pass" not in result.stdout


# LU.b

def test_nplus_25um_from_its_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "core.gds", ptap(0, 0, 1, 1) + nplus(21, 0, 26, 1))
    result, figures = measure(gds)
    assert result.returncode == 1
    assert figures["lu_b_max_um"] == pytest.approx(25, abs=0.05)
    assert figures["lu_b_rule_um"] == 20
    assert "FAIL" in result.stdout


def test_nplus_15um_from_its_tie_passes(tmp_path):
    gds = write_gds(tmp_path / "core.gds", ptap(0, 0, 1, 1) + nplus(11, 0, 16, 1))
    result, figures = measure(gds)
    assert result.returncode == 0, result.stdout
    assert figures["lu_b_max_um"] == pytest.approx(15, abs=0.05)


@pytest.mark.parametrize("left, right", [(12, 18), (18, 12)])
def test_farther_nplus_sets_the_figure(tmp_path, left, right):
    shapes = nplus(-left, 0, -left + 4, 1) + ptap(0, 0, 1, 1) + nplus(right - 4, 0, right + 1, 1)
    result, figures = measure(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == 0
    assert figures["lu_b_max_um"] == pytest.approx(18, abs=0.05)


def test_tie_in_a_subcell_counts(tmp_path):
    gds = write_gds(tmp_path / "core.gds", nplus(11, 0, 16, 1), child_shapes=ptap(0, 0, 1, 1))
    result, figures = measure(gds)
    assert result.returncode == 0
    assert figures["lu_b_max_um"] == pytest.approx(15, abs=0.05)


def test_tie_in_an_isolated_pwell_is_no_substrate_tie(tmp_path):
    inside = ptap(9, 0, 10, 1)
    far = ptap(30, 0, 31, 1)
    result, figures = measure(write_gds(tmp_path / "isolated.gds",
                                        nplus(5, 0, 6, 1) + isolated_pwell(7, -3, 15, 4) + inside + far))
    assert result.returncode == 1
    assert figures["lu_b_max_um"] == pytest.approx(25, abs=0.05)

    # the same ring without nBuLay leaves the inner tie on the substrate
    result, figures = measure(write_gds(tmp_path / "ring.gds",
                                        nplus(5, 0, 6, 1) + nwell_ring(7, -3, 15, 4) + inside + far))
    assert result.returncode == 0
    assert figures["lu_b_max_um"] == pytest.approx(4, abs=0.05)


def test_nplus_in_an_isolated_pwell_needs_its_own_tie(tmp_path):
    shapes = isolated_pwell(7, -3, 20, 4) + ptap(8.5, 0, 9, 1) + nplus(16, 0, 18.5, 1) + ptap(21, 0, 22, 1)
    result, figures = measure(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == 0
    assert figures["lu_b_isolated_max_um"] == pytest.approx(9.5, abs=0.05)
    assert "lu_b_max_um" not in figures


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 1, 1) + [(NWELL, (3, -2, 8, 3)), (ACTIV, (4, 0, 5, 1)), (PSD, (3.8, -0.2, 5.2, 1.2))]
    result, figures = measure(write_gds(tmp_path / "core.gds", shapes + ptap(24, 0, 25, 1)))
    assert result.returncode == 1
    assert figures["lu_b_max_um"] == pytest.approx(24, abs=0.05)


def test_nplus_without_tie_fails(tmp_path):
    result, figures = measure(write_gds(tmp_path / "core.gds", nplus(0, 0, 2, 2)))
    assert result.returncode == 1
    assert figures["lu_b_max_um"] == float("inf")


# wide-metal spacing

# a narrow neighbour, and a second wide line side by side
@pytest.mark.parametrize("space, code", [(0.20, 1), (0.30, 0)])
@pytest.mark.parametrize("neighbour", [(3, 5, 0.2), (0, 10, 1.0)])
def test_wide_metal2_neighbour(tmp_path, space, code, neighbour):
    start, end, width = neighbour
    shapes = line(METAL2, 0, 0, 10, 1) + line(METAL2, start, 1 + space, end, 1 + space + width)
    result, figures = measure(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == code
    assert figures["space_Metal2_um"] == pytest.approx(space, abs=1e-3)
    assert figures["m2_e_violations"] == code


def test_short_run_beside_wide_metal2_passes(tmp_path):
    shapes = line(METAL2, 0, 0, 10, 1) + line(METAL2, 3, 1.2, 3.5, 1.4)
    result, figures = measure(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == 0
    assert figures["m2_e_violations"] == 0


@pytest.mark.parametrize("width, space, code", [(0.5, 0.20, 1), (0.5, 0.25, 0), (0.3, 0.20, 0)])
def test_metal1(tmp_path, width, space, code):
    shapes = line(METAL1, 0, 0, 10, width) + line(METAL1, 3, width + space, 5, width + space + 0.2)
    result, figures = measure(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == code
    assert figures["m1_e_violations"] == code
    if width > 0.3:
        assert figures["space_Metal1_um"] == pytest.approx(space, abs=1e-3)
    else:
        assert "Metal1: no line wider than 0.3 um" in result.stdout


@pytest.mark.parametrize("space, code", [(0.5, 1), (0.7, 0)])
def test_metal3_plate(tmp_path, space, code):
    shapes = line(METAL3, 0, 0, 12, 12) + line(METAL3, 0, 12 + space, 12, 12.3 + space)
    result, figures = measure(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == code
    assert figures["m3_e_violations"] == 0
    assert figures["m3_f_violations"] == code
    assert figures["space_Metal3_um"] == pytest.approx(space, abs=1e-3)


@pytest.mark.parametrize("space, code", [(4.0, 1), (5.5, 0)])
def test_topmetal2(tmp_path, space, code):
    shapes = line(TOPMETAL2, 0, 0, 60, 6) + line(TOPMETAL2, 0, 6 + space, 60, 8 + space)
    result, figures = measure(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == code
    assert figures["tm2_br_violations"] == code


# unreadable inputs

def test_missing_gds_fails(tmp_path):
    result, _ = measure(tmp_path / "core.gds")
    assert_no_figures(result)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "core.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 20)
    result, _ = measure(gds)
    assert_no_figures(result)


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "core.gds", ptap(0, 0, 1, 1), top="other")
    result, _ = measure(gds)
    assert_no_figures(result)


def test_missing_kit_fails(tmp_path):
    gds = write_gds(tmp_path / "core.gds", ptap(0, 0, 1, 1))
    result, _ = measure(gds, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert_no_figures(result)


# picture

def draw_picture(gds, png):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "picture.py"), str(gds), str(png)],
                          capture_output=True, text=True, timeout=120)


def test_picture(tmp_path):
    shapes = (ptap(0, 0, 1, 1) + nplus(3, 0, 8, 2) + isolated_pwell(10, -3, 20, 6)
              + line(METAL1, 0, 3, 20, 3.5) + line(METAL2, 2, -1, 2.5, 6))
    png = tmp_path / "core_layout.png"
    result = draw_picture(write_gds(tmp_path / "core.gds", shapes), png)
    assert result.returncode == 0, result.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert width == 800 and 100 <= height <= 1600
    assert len(data) < 200_000
    assert b"generated by layout/picture.py" in data


def test_picture_of_missing_gds_fails(tmp_path):
    png = tmp_path / "core_layout.png"
    result = draw_picture(tmp_path / "core.gds", png)
    assert result.returncode != 0
    assert not png.exists()
