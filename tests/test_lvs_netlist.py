import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(tmp_path, *inputs):
    out = tmp_path / "lvs.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lvs_netlist.py"), str(out), *map(str, inputs)],
                            capture_output=True, text=True, timeout=60)
    return result, out


def test_isolbox_and_wire_loads_are_dropped(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf A B VSS\nXM1 A B VSS VSS sg13_hv_nmos w=1u l=1u\nXD1 A B VSS isolbox\n"
                    "+ l=8u w=24u\nXC1 A VSS cparasitic C=5f\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt core A B VSS\nx1 A B VSS leaf\n.ends core\n")
    result, out = run(tmp_path, leaf, top)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert "XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u" in lines
    assert not any("isolbox" in line or "cparasitic" in line or line.startswith("+") for line in lines[1:])
    assert lines[-2:] == ["x1 A B VSS leaf", ".ends core"]


def test_missing_top_or_leaf_fails(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf A\n.ends\n")
    result, out = run(tmp_path, leaf)
    assert result.returncode != 0 and not out.exists()
    top = tmp_path / "top.spice"
    top.write_text(".subckt core A\nx1 A other\n.ends\n")
    result, out = run(tmp_path, leaf, top)
    assert result.returncode != 0 and not out.exists()
    result, out = run(tmp_path, tmp_path / "none.spice", top)
    assert result.returncode != 0 and not out.exists()
