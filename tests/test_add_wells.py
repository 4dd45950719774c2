import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# The kit's isolbox p-well junction (dincaparea_mod in diodes.lib), worked by hand: a p-well of
# (l - 2.1 um) x (w - 2.1 um), a perimeter of 2 (l + w) - 8.4 um less 3 um, reverse biased by
# 3.3 V - 1.65 V. For l = w = 10 um that is 40.2 fF of area and 8.4 fF of sidewall.
CJ, MJ, VJ = 0.9672, 0.3436, 0.7312       # fF/um2
CJSW, MJSW, PHP = 0.436, 0.3234, 0.7036   # fF/um


def junction_ff(length, width, reverse=1.65):
    area = (length - 2.1) * (width - 2.1)
    perimeter = 2 * (length + width) - 8.4 - 3
    return CJ * area / (1 + reverse / VJ) ** MJ + CJSW * perimeter / (1 + reverse / PHP) ** MJSW


def run(tmp_path, extracted="wells_extracted.spice", wells="wells_drawn.txt", schematic="wells_schematic.spice",
        nodes=()):
    def case(name):
        path = Path(name)
        return str(path if path.is_absolute() else CASES / name)
    out, caps = tmp_path / "wells.spice", tmp_path / "wellcaps.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "add_wells.py"), case(extracted), case(wells),
                             str(out), "--capacitors", str(caps), "--schematic", case(schematic),
                             *(["--node", *nodes] if nodes else [])],
                            capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-0-9.e+]+)$", result.stdout, re.M)}
    return result, figures, out, caps


def test_wells_go_back_on_their_nets(tmp_path):
    result, figures, out, caps = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert "Xxbuf_XD1 INN VDD VSS isolbox l=10u w=10u" in lines
    assert "Xxbuf_XD2 xbuf_s VDD VSS isolbox l=12u w=5u" in lines
    assert lines.index("Xxbuf_XD2 xbuf_s VDD VSS isolbox l=12u w=5u") < lines.index(".ends")
    assert "Cw1 INP INN 2.5f" in lines
    assert not any(" isolbox " in line for line in caps.read_text().splitlines() if not line.startswith("*"))


def test_inn_capacitance_with_and_without_wells(tmp_path):
    result, figures, out, caps = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["inn_extracted_ff"] == pytest.approx(17.5, abs=0.05)
    assert junction_ff(10, 10) == pytest.approx(48.7, abs=0.1)
    assert figures["inn_wells_ff"] - figures["inn_extracted_ff"] == pytest.approx(junction_ff(10, 10), rel=0.03)


def test_several_nodes(tmp_path):
    result, figures, out, caps = run(tmp_path, nodes=["INN", "INP", "xbuf_s"])
    assert result.returncode == 0, result.stderr
    assert figures["inn_extracted_ff"] == pytest.approx(17.5, abs=0.05)
    assert figures["inp_extracted_ff"] == pytest.approx(2.5, abs=0.05)
    assert figures["inp_wells_ff"] == figures["inp_extracted_ff"]
    assert figures["xbuf_s_wells_ff"] == pytest.approx(junction_ff(12, 5), rel=0.03)


def test_unknown_node_fails(tmp_path):
    result, figures, out, caps = run(tmp_path, nodes=["INN", "EP"])
    assert result.returncode != 0 and "EP" in result.stderr
    assert not figures and not out.exists()


def test_capacitors_stand_for_the_junctions(tmp_path):
    result, figures, out, caps = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = {words[0]: (words[1], words[2], float(words[3]) * 1e15)
              for words in (line.split() for line in caps.read_text().splitlines()) if words and words[0].startswith("Cxbuf")}
    assert values["Cxbuf_XD1"][:2] == ("INN", "VDD")
    assert values["Cxbuf_XD1"][2] == pytest.approx(junction_ff(10, 10), rel=0.03)
    assert values["Cxbuf_XD2"][:2] == ("xbuf_s", "VDD")
    assert values["Cxbuf_XD2"][2] == pytest.approx(junction_ff(12, 5), rel=0.03)
    assert values["Cxbuf_XD1_sub"][:2] == ("VDD", "VSS") and values["Cxbuf_XD1_sub"][2] > 0


def test_missing_extraction_fails(tmp_path):
    result, figures, out, caps = run(tmp_path, extracted=str(tmp_path / "none.spice"))
    assert result.returncode != 0
    assert not figures and not out.exists()


@pytest.mark.parametrize("text", ["xbuf.XD1 ten 10\n", "xbuf.XD1 10\n", "xbuf.XD9 10 10\n", "xbuf.XD1 2 10\n", "# nothing\n"])
def test_garbled_well_list_fails(tmp_path, text):
    wells = tmp_path / "wells.txt"
    wells.write_text(text)
    result, figures, out, caps = run(tmp_path, wells=str(wells))
    assert result.returncode != 0
    assert not figures and not out.exists()


def test_well_net_missing_from_extraction_fails(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text((CASES / "wells_extracted.spice").read_text().replace("xbuf_s", "other"))
    result, figures, out, caps = run(tmp_path, extracted=str(extracted))
    assert result.returncode != 0
    assert "xbuf_S" in result.stderr or "xbuf_s" in result.stderr.lower()
