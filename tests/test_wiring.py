import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wiring"


def figures(capsys, folder):
    assert wiring.main([str(folder)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}, out


def test_known_wiring(capsys):
    found, out = figures(capsys, CASES)
    assert found == {"wiring_z_ff": 60.0, "wiring_inn_ff": 88.0, "wiring_out_ff": 400.0}
    assert "Z: 120.0 fF extracted" in out and "OVER the 50 fF" in out
    assert "within the 100 fF" in out


def test_leaf_side_subtracts(capsys, tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES, folder)
    text = (folder / "tz.spice").read_text().replace("C1 Z VSS 20f", "C1 Z VSS 70f")
    (folder / "tz.spice").write_text(text)
    found, _ = figures(capsys, folder)
    assert found["wiring_z_ff"] == 10.0


def test_missing_netlist_fails(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES, folder)
    (folder / "zcomp.spice").unlink()
    assert wiring.main([str(folder)]) == 2


def test_garbled_value_fails(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES, folder)
    text = (folder / "posnull_wellcaps.spice").read_text().replace("100f", "1o0f")
    (folder / "posnull_wellcaps.spice").write_text(text)
    assert wiring.main([str(folder)]) == 2


def test_missing_net_fails(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES, folder)
    text = (folder / "gsw.spice").read_text().replace(" B VSS", " X VSS").replace(" A B G", " A X G")
    (folder / "gsw.spice").write_text(text)
    assert wiring.main([str(folder)]) == 2
