import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import merge  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "merge"


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XxCc":
            found[words[0]] = (words[1:], dict(word.split("=", 1) for word in words if "=" in word))
    return found


def test_fingers_become_one_device():
    merged = instances(merge.merge((CASES / "fingers.spice").read_text()))
    nodes, params = merged["X0"]
    assert nodes[:5] == ["fold", "in", "vdd", "vdd", "sg13_lv_pmos"]
    assert float(params["m"]) == 4
    assert "X1" not in merged and "X2" not in merged and "X3" not in merged

    # the swapped finger adds its source area to the drain side, so each side keeps its own mean
    assert float(params["ad"]) == pytest.approx(1e-12)
    assert float(params["as"]) == pytest.approx(3e-12)
    assert float(params["pd"]) == pytest.approx(4e-6)
    assert float(params["ps"]) == pytest.approx(8e-6)
    assert params["pre_layout"] == "0"


def test_other_length_or_gate_stays_apart():
    merged = instances(merge.merge((CASES / "fingers.spice").read_text()))
    assert float(merged["X4"][1]["l"]) == pytest.approx(0.3e-6)
    assert float(merged["X4"][1]["m"]) == 1
    assert merged["X5"][0][1] == "rep"
    assert float(merged["X5"][1]["m"]) == 1


def test_capacitors_pass_unchanged():
    text = merge.merge((CASES / "fingers.spice").read_text())
    for line in ("X6 fg in cap_cmim l=70.7u w=70.7u", "X7 fg in cap_cmim l=70.7u w=70.7u",
                 "Cw0 bsout fd 4.4193e-13", "Cw1 fg in 6.40364e-14"):
        assert line in text.splitlines()


@pytest.mark.parametrize("first, second, drain, source", [("X0", "X1", 1e-12, 3e-12), ("X1", "X0", 3e-12, 1e-12)])
def test_swap_is_counted_in_either_order(first, second, drain, source):
    lines = (CASES / "swapped_areas.spice").read_text().splitlines()
    fingers = {line.split()[0]: line for line in lines if line.startswith("X")}
    text = "\n".join([lines[1], fingers[first], fingers[second], lines[-1]])
    (name, (nodes, params)), = instances(merge.merge(text)).items()
    assert name == first
    assert float(params["m"]) == 2
    assert float(params["ad"]) == pytest.approx(drain)
    assert float(params["as"]) == pytest.approx(source)


def test_shorted_dummy_splits_its_area():
    text = ".subckt core a b\nX0 a a a a sg13_lv_pmos ad=2p as=4p pd=1u ps=3u w=1u l=1u\n.ends core\n"
    (nodes, params), = instances(merge.merge(text)).values()
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert float(params["as"]) == pytest.approx(3e-12)
    assert float(params["pd"]) == pytest.approx(2e-6)


def test_command_writes_the_netlist(tmp_path):
    out = tmp_path / "core_merged.spice"
    assert merge.main([str(CASES / "fingers.spice"), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* written by layout/merge.py")
    assert ".subckt core vdd vss in fold rep fg bsout fd" in text
    assert text.rstrip().endswith(".ends core")


@pytest.mark.parametrize("name, says", [("unknown_element.spice", "unknown element"),
                                         ("no_length.spice", "without w or l"),
                                         ("garbled.spice", "drain, gate, source and bulk"),
                                         ("empty.spice", "empty"),
                                         ("missing.spice", "no file")])
def test_unreadable_input_fails(tmp_path, capsys, name, says):
    out = tmp_path / "core_merged.spice"
    assert merge.main([str(CASES / name), "--out", str(out)]) == 1
    assert says in capsys.readouterr().err
    assert not out.exists()
