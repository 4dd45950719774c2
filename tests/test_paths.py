import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import paths  # noqa: E402

HEAD = 2.25                 # rqrc/w of a 2 um unit
NMOS, PMOS = 80e-6, 180e-6  # switch finger widths


def unit(name, a, b):
    return f"X{name} {a} {b} VSS rppd l=7.5u w=2u b=0 postsim=1"


def mos(name, drain, gate, source, model, width):
    return f"X{name} {drain} {gate} {source} {source} {model} w={width * 1e6:g}u l=0.5u"


def netlist(wires=None, followers=(2.0, 4.0), switch_widths=(NMOS, PMOS), r1=True, top="posnull"):
    """A posnull-like resistance extraction with known wires; wires overrides any named value."""
    values = {"ref1": 0.5, "ref2": 0.7, "inn": 1.0, "pin": 3.0, "out": 2.0, "tap": 3.0, "tap49": 10.0}
    values.update(wires or {})
    lines = [f".subckt {top} VDD VSS INP REF OUT IBIAS G10 G50 SEN Z"]

    # REF pin to R1, and the head of every unit
    lines += [f"Rw1 REF REF__n1 {values['ref1']}", f"Rw2 REF__n1 REF__n2 {values['ref2']}",
              f"Rw3 REF__n2 REF__t0 {HEAD}"]
    if r1:
        lines.append(unit("R1", "REF__t0", "inn__t3"))

    # followers into INN, and the R1/R2 node
    lines += [mos("F1", "dp", "a", "inn__t1", "sg13_hv_nmos", 10e-6), mos("F2", "dn", "b", "inn__t2", "sg13_hv_pmos", 10e-6),
              f"Rw4 inn__t1 inn__n5 {followers[0]}", f"Rw5 inn__t2 inn__n5 {followers[1]}",
              f"Rw6 inn__n5 inn__n6 {values['inn']}", f"Rw7 inn__n6 inn__t3 {HEAD}", "Rw8 inn__n6 inn__t4 0.1",
              mos("P1", "vss", "inn", "t", "sg13_hv_pmos", 10e-6)]

    # the string: INN, 9 units to T9, 40 more to T49, then one unit on to OUT
    chain = ["inn__t4"] + [f"s{index}" for index in range(2, 10)] + ["t9__t3"]
    chain += [f"s{index}" for index in range(11, 50)] + ["t49__t3", "out__t9"]
    lines += [unit(f"S{index}", a, b) for index, (a, b) in enumerate(zip(chain, chain[1:]), start=2)]

    # output stage, the OUT pin branch and the two switches
    lines += [mos("N7", "vdd", "c", "out__t1", "sg13_hv_nmos", 80e-6), mos("P8", "vss", "d", "out__t2", "sg13_hv_pmos", 200e-6),
              "Rw10 out__t1 out__n1 1", "Rw11 out__t2 out__n1 1", f"Rw12 OUT out__n1 {values['pin']}",
              f"Rw13 out__n1 out__n2 {values['out']}", "Rw14 out__n2 out__t3 0.1", "Rw15 out__n2 out__t4 0.1",
              "Rw16 out__n1 out__t5 0.1", "Rw17 out__n1 out__t6 0.1", "Rw18 out__n1 out__t9 5"]
    for tap, terminals in (("t9", ("out__t3", "out__t4")), ("t49", ("out__t5", "out__t6"))):
        for kind, width, b in zip(("n", "p"), switch_widths, terminals):
            lines.append(mos(f"M{kind}{tap}", b, "g", f"{tap}__t{kind}", f"sg13_hv_{kind}mos", width))
        lines += [f"Rw{tap}a {tap}__tn {tap}__n1 0.1", f"Rw{tap}b {tap}__tp {tap}__n1 0.1",
                  f"Rw{tap}c {tap}__n1 {tap}__n2 {values['tap' if tap == 't9' else 'tap49']}",
                  f"Rw{tap}d {tap}__n2 {tap}__t3 {HEAD}"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def channels(widths=(NMOS, PMOS)):
    total = sum(widths)
    return [50 * total / width for width in widths]


def expected_r2(out=2.0, tap=3.0, widths=(NMOS, PMOS)):
    # OUT pin reads out__n1; beyond it: out wire, each finger's 0.1 ohm ends and channel, the tap wire
    nmos, pmos = channels(widths)
    return out + parallel(0.1 + nmos + 0.1, 0.1 + pmos + 0.1) + tap - 50


def figures(tmp_path, capsys, text, *args):
    path = tmp_path / "posnull.spice"
    path.write_text(text)
    status = paths.main([str(path), *args])
    out = capsys.readouterr().out
    found = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in out.splitlines() if " = " in line}
    return status, found, out


def test_known_paths(tmp_path, capsys):
    status, found, out = figures(tmp_path, capsys, netlist())
    assert status == 0
    assert found["ref_path_ohm"] == pytest.approx(1.2, abs=2e-3)
    # equal halves into the followers: 0.5 A through 2 and through 4 ohm, then 1 ohm to the node
    assert found["inn_path_ohm"] == pytest.approx((0.5 * 2 + 0.5 * 4) / 2 + 1.0, abs=2e-3)
    assert found["r2_path_g10_ohm"] == pytest.approx(expected_r2(), abs=2e-3)
    assert found["r2_path_g50_ohm"] == pytest.approx(expected_r2(out=0.0, tap=10.0), abs=2e-3)
    assert "ref_path_ohm = 1.200    (OVER the 1 ohm budget)" in out
    assert "(within the 10 ohm budget)" in out


def test_doubled_wires_double_the_paths(tmp_path, capsys):
    _, found, _ = figures(tmp_path, capsys, netlist({"ref1": 1.0, "ref2": 1.4, "tap": 6.0}))
    assert found["ref_path_ohm"] == pytest.approx(2.4, abs=2e-3)
    assert found["r2_path_g10_ohm"] == pytest.approx(expected_r2(tap=6.0), abs=2e-3)


def test_pin_branch_carries_no_current(tmp_path, capsys):
    _, found, _ = figures(tmp_path, capsys, netlist({"pin": 300.0}))
    assert found["r2_path_g10_ohm"] == pytest.approx(expected_r2(), abs=2e-3)


@pytest.mark.parametrize("first, second", [(2.0, 6.0), (6.0, 2.0)])
def test_followers_average_in_either_order(tmp_path, capsys, first, second):
    _, found, _ = figures(tmp_path, capsys, netlist(followers=(first, second)))
    assert found["inn_path_ohm"] == pytest.approx((0.5 * first + 0.5 * second) / 2 + 1.0, abs=2e-3)


@pytest.mark.parametrize("widths", [(NMOS, PMOS), (PMOS, NMOS)])
def test_switch_fingers_share_ron_by_width(tmp_path, capsys, widths):
    _, found, _ = figures(tmp_path, capsys, netlist(switch_widths=widths))
    assert found["r2_path_g10_ohm"] == pytest.approx(expected_r2(widths=widths), abs=2e-3)


def test_missing_r1_fails(tmp_path, capsys):
    status, found, _ = figures(tmp_path, capsys, netlist(r1=False))
    assert status == 2 and not found


def test_capacitance_extraction_fails(tmp_path, capsys):
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith("Rw")) + "\n"
    status, found, _ = figures(tmp_path, capsys, text)
    assert status == 2 and not found


def test_garbled_value_fails(tmp_path, capsys):
    status, found, _ = figures(tmp_path, capsys, netlist().replace("Rw2 REF__n1 REF__n2 0.7", "Rw2 REF__n1 REF__n2 0x7"))
    assert status == 2 and not found


def test_open_path_fails(tmp_path, capsys):
    status, found, _ = figures(tmp_path, capsys, netlist().replace("Rw2 REF__n1 REF__n2", "Rw2 REF__n1 REF__n9"))
    assert status == 2 and not found


def test_missing_file_fails(tmp_path, capsys):
    assert paths.main([str(tmp_path / "none.spice")]) == 2


def test_switch_alone(tmp_path, capsys):
    text = "\n".join([".subckt gsw A B G VDD VSS", mos("MN", "b__t1", "g", "a__t1", "sg13_hv_nmos", NMOS),
                      mos("MP", "b__t2", "gb", "a__t2", "sg13_hv_pmos", PMOS), "Rw1 A a__t1 1", "Rw2 A a__t2 1",
                      "Rw3 B b__t1 2", "Rw4 B b__t2 2", ".ends"]) + "\n"
    status, found, _ = figures(tmp_path, capsys, text, "--block", "gsw")
    nmos, pmos = channels()
    assert status == 0
    assert found["gsw_path_ohm"] == pytest.approx(parallel(3 + nmos, 3 + pmos) - 50, abs=2e-3)


def test_missing_net_fails(tmp_path, capsys):
    status, found, _ = figures(tmp_path, capsys, netlist().replace("inn__", "inx__"))
    assert status == 2 and not found


def test_missing_output_stage_fails(tmp_path, capsys):
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith(("XN7", "XP8"))) + "\n"
    status, found, _ = figures(tmp_path, capsys, text)
    assert status == 2 and not found
