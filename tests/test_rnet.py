import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import rnet  # noqa: E402


def devices():
    return [line.split() for line in rnet.netlist().splitlines() if line.startswith("XR") and line[2].isdigit()]


def dummies():
    return [line.split() for line in rnet.netlist().splitlines() if line.startswith("XRD")]


def units_between(start, end):
    """Counts the units on the path from one tap to another."""
    order = [devices()[0][1]] + [device[2] for device in devices()]
    return order.index(end) - order.index(start)


def test_one_hundred_units_of_one_geometry():
    found = devices()
    assert len(found) == 100
    assert {" ".join(device[4:]) for device in found} == {rnet.UNIT}
    assert all(device[3] == "VSS" for device in found)


def test_dummies_tied_to_vss():
    found = dummies()
    assert len(found) == rnet.DUMMIES == 8
    assert {" ".join(device[4:]) for device in found} == {rnet.UNIT}
    assert all(device[1:4] == ["VSS", "VSS", "VSS"] for device in found)


def test_every_instance_is_a_unit_or_a_dummy():
    instances = [line for line in rnet.netlist().splitlines() if line.startswith("X")]
    assert len(instances) == rnet.UNITS + rnet.DUMMIES


def test_gains_from_taps():
    r1 = units_between("REF", "INN")
    assert r1 == 1
    assert 1 + units_between("INN", "T9") / r1 == 10
    assert 1 + units_between("INN", "T49") / r1 == 50
    assert 1 + units_between("INN", "OUT") / r1 == 100


def test_string_is_one_chain():
    found = devices()
    for before, after in zip(found, found[1:]):
        assert before[2] == after[1]


def test_committed_netlist_is_current():
    assert (ROOT / "cells" / "rnet.spice").read_text() == rnet.netlist()


def test_unwritable_output_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "cells" / "rnet.py"), str(tmp_path / "missing" / "rnet.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
