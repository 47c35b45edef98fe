"""Tests of the vss drop read from the ir_drop bench's operating point."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from ir_drop import DropError, check_code4, main, read_raw_point, vss_drop  # noqa: E402

CORE = "xfix.xdut.xpath1.xcore."


def raw(pairs):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(pairs)}", "No. Points: 1", "Variables:"]
    for index, (name, _) in enumerate(pairs):
        kind = "current" if name.endswith("#branch") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for index, (_, value) in enumerate(pairs):
        lines.append(f" 0\t{value:.6e}" if index == 0 else f"\t{value:.6e}")
    return "\n".join(lines) + "\n"


def point(pieces, cg4=1.45, vc=1.46, port=0.0):
    pairs = [("vdd#branch", -0.024), ("xfix.die_vss", port), ("xfix.xdut.xpath1.vc", vc),
             (CORE + "cg4", cg4)]
    pairs += [(CORE + name, value) for name, value in pieces]
    pairs.append(("xfix.xdut.xpath2.xcore.vss__label1xt9", 0.050))
    return raw(pairs)


def test_known_drop():
    values = read_raw_point(point([("vss", 0.0002), ("vss__label14xt3", 0.0031),
                                   ("vss__label14xt7", 0.0012)]))
    drop, node = vss_drop(values)
    assert drop == pytest.approx(0.0031)
    assert node == CORE + "vss__label14xt3"


def test_worst_in_either_order():
    first = vss_drop(read_raw_point(point([("vss__a", 0.004), ("vss__b", 0.001)])))
    second = vss_drop(read_raw_point(point([("vss__b", 0.001), ("vss__a", 0.004)])))
    assert first == second
    assert first[0] == pytest.approx(0.004)


def test_port_node_and_sign():
    values = read_raw_point(point([("vss__a", 0.004), ("vss__b", 0.001)], port=0.0015))
    drop, _ = vss_drop(values)
    assert drop == pytest.approx(0.0025)
    drop, _ = vss_drop(values, reference=None)
    assert drop == pytest.approx(0.004)
    below = read_raw_point(point([("vss__a", 0.001)], port=0.003))
    assert vss_drop(below)[0] == pytest.approx(-0.002)
    with pytest.raises(DropError):
        vss_drop(values, reference="xfix.missing")


def test_other_path_and_nets_ignored():
    values = read_raw_point(point([("vss__a", 0.001), ("vssx", 0.5), ("outp__1", 2.5)]))
    drop, node = vss_drop(values)
    assert drop == pytest.approx(0.001)
    assert node.endswith("vss__a")


def test_no_vss_piece_fails():
    with pytest.raises(DropError):
        vss_drop(read_raw_point(point([("outp", 2.5)])))


def test_code4_check():
    check_code4(read_raw_point(point([("vss__a", 0.001)])))
    with pytest.raises(DropError):
        check_code4(read_raw_point(point([("vss__a", 0.001)], cg4=0.7)))
    with pytest.raises(DropError):
        check_code4(read_raw_point(point([("vss__a", 0.001)], cg4=0.0, vc=0.0)))


@pytest.mark.parametrize("text", [
    "",
    "Title: x\nVariables:\n\t0\tv(a)\tvoltage\n",
    "Variables:\n\t0\ta\tvoltage\n\t1\tb\tvoltage\nValues:\n 0\t1.0\n",
    "Variables:\n\t0\ta\tvoltage\nValues:\n 0\tnot_a_number\n",
    "Variables:\n\tzero\ta\tvoltage\nValues:\n 0\t1.0\n",
])
def test_garbled_raw_fails(text):
    with pytest.raises(DropError):
        read_raw_point(text)


def test_main_prints_figure(tmp_path, capsys):
    (tmp_path / "ir_drop_op.raw").write_text(point([("vss__a", 0.0025)]))
    assert main(["ir_drop.py", str(tmp_path)]) == 0
    assert "ir_drop_mv = 2.5000" in capsys.readouterr().out


def test_main_missing_file_fails(tmp_path):
    assert main(["ir_drop.py", str(tmp_path)]) == 1
