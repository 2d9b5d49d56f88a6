import pathlib

import pytest

from measure import noise_share

CASES = pathlib.Path(__file__).parent / "cases"


def test_parts_are_not_counted_twice():
    total, devices = noise_share.read_totals(CASES / "noise_totals.txt")
    assert total == pytest.approx(5e-4)
    assert set(devices) == {"n.xdut.xcore.xmfol.nsg13_lv_pmos", "n.xdut.xfollower.xrpgate.nr1",
                            "n.xdut.xcore.xmin.nsg13_lv_pmos", "n.xdut.xcsa.xmsink.nsg13_lv_nmos"}


def test_share_adds_powers():
    total, devices = noise_share.read_totals(CASES / "noise_totals.txt")
    # (3^2 + 1^2) / 5^2 = 40 %, not (3 + 1) / 5 = 80 %
    assert noise_share.share(total, devices, ["n.xdut.xcore.xmfol", "n.xdut.xfollower."]) == pytest.approx(40)


@pytest.mark.parametrize("prefixes, expected", [(["n.xdut.xcore.xmin"], 16), (["n.xdut.xcsa.xmsink"], 36)])
def test_unequal_devices_each_way(prefixes, expected):
    total, devices = noise_share.read_totals(CASES / "noise_totals.txt")
    assert noise_share.share(total, devices, prefixes) == pytest.approx(expected)


def test_command(capsys):
    assert noise_share.main([str(CASES / "noise_totals.txt"), "--group",
                             "follower_share_pct=n.xdut.xcore.xmfol,n.xdut.xfollower."]) == 0
    assert capsys.readouterr().out.strip() == "follower_share_pct = 40"


def test_unknown_group_fails(capsys):
    assert noise_share.main([str(CASES / "noise_totals.txt"), "--group", "x=n.xdut.xnothing"]) == 1
    assert "no device matches" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["noise_totals_garbled.txt", "missing_totals.txt", "short_spectrum.txt"])
def test_bad_file_fails(name, capsys):
    assert noise_share.main([str(CASES / name), "--group", "x=n.xdut.xcore"]) == 1
    assert "noise_share:" in capsys.readouterr().err


def extracted():
    total, devices = noise_share.read_totals(CASES / "noise_totals_extracted.txt")
    return total, devices, noise_share.read_gates(CASES / "extracted_core.spice")


@pytest.mark.parametrize("selector, expected", [("n.xdut.xcore.>core.fg", 41), ("n.xdut.xcore.>core.in", 4)])
def test_fingers_by_gate_net(selector, expected):
    # follower fingers (0.4^2 + 0.5^2) / 1 = 41 %; the input finger 4 %; the follower block's x0 is not the core's
    total, devices, gates = extracted()
    assert noise_share.share(total, devices, [selector], gates) == pytest.approx(expected)


def test_gate_selector_with_a_prefix():
    total, devices, gates = extracted()
    assert noise_share.share(total, devices, ["n.xdut.xcore.>core.fg", "n.xdut.xfollower."], gates) == \
        pytest.approx(42)


def test_every_selector_must_match(capsys):
    # a schematic device name against an extracted core is an error, not a smaller share
    args = [str(CASES / "noise_totals_extracted.txt"), "--netlist", str(CASES / "extracted_core.spice"),
            "--group", "x=n.xdut.xcore.xmfol,n.xdut.xfollower."]
    assert noise_share.main(args) == 1
    assert "no device matches n.xdut.xcore.xmfol" in capsys.readouterr().err


def test_gate_selector_needs_the_netlist(capsys):
    assert noise_share.main([str(CASES / "noise_totals_extracted.txt"), "--group", "x=n.xdut.xcore.>core.fg"]) == 1
    assert "--netlist" in capsys.readouterr().err


def test_missing_netlist_fails(capsys):
    args = [str(CASES / "noise_totals_extracted.txt"), "--netlist", str(CASES / "missing.spice"),
            "--group", "x=n.xdut.xcore.>core.fg"]
    assert noise_share.main(args) == 1
    assert "does not exist" in capsys.readouterr().err
