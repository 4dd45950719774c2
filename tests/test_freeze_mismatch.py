import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "review"))
from freeze_mismatch import freeze  # noqa: E402

CELL = """.subckt pair A B VSS
XM1 A A VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM2 B A VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 mm_ok=1
XR1 A B VSS rppd w=2u l=7.5u b=0
XC1 A B cap_cmim w=10u l=10u
XCW A VSS cparasitic C=5f
.ends
"""


def test_every_mos_and_resistor_frozen_once():
    text, count = freeze(CELL)
    assert count == 3
    assert text.count("mm_ok=0") == 3
    assert "mm_ok=1" not in text


def test_capacitors_and_wire_loads_untouched():
    text, _ = freeze(CELL)
    lines = text.splitlines()
    cap = lines.index("XC1 A B cap_cmim w=10u l=10u")
    assert not lines[cap + 1].startswith("+")


def test_file_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty A\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "review" / "freeze_mismatch.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "review" / "freeze_mismatch.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
