import pytest

from measure import input_range

SOURCE = "Not a sign-off. Schematic of csa, booster, follower, bias, ota and 1 more; runs in build/x/spec"
MARGINS = {"margin_sink_mv": 60, "margin_ncas_mv": 400, "margin_pcas_mv": 20, "margin_load_mv": 20,
           "bsout_low_mv": 150, "bsout_high_mv": 200}


def current_line(corner, idc, small=64.0, full=260.0, at=None, **margins):
    figures = {"dc_csa_out": 0.8, **MARGINS, **margins, "idc_na": float(idc.rstrip("n")) if idc != "0.0" else 0,
               "input_current_na": 0, "peak_100fc_mv": small, "peak_400fc_mv": full}
    text = ", ".join(f"{name}={value:g}" for name, value in figures.items())
    return f"input_current {corner} idc={at or idc}: {text}"


def rate_line(corner, rate, last_over_single, previous_over_single=None, pulses=5):
    previous = last_over_single if previous_over_single is None else previous_over_single
    figures = {"pulses": pulses, "rate_khz": float(rate.rstrip("k")), "mean_current_na": 0.4 * float(rate.rstrip("k")),
               "single_peak_mv": 260, "last_peak_mv": 260 * last_over_single, "last_over_single": last_over_single,
               "previous_over_single": previous, "csa_out_rest_v": 0.8, "csa_out_before_last_v": 0.78}
    return f"input_rate {corner} rate={rate}: " + ", ".join(f"{name}={value:g}" for name, value in figures.items())


def tt_current_lines():
    return [current_line("tt", "0.0"),
            current_line("tt", "10n", small=64.0 * 1.01, full=260 * 0.99),
            current_line("tt", "20n", small=64.0 * 1.015, full=260 * 0.985),
            current_line("tt", "40n", small=64.0, full=260 * 0.975),
            current_line("tt", "-10n", small=64.0 * 0.99),
            current_line("tt", "-20n", margin_pcas_mv=-5),
            current_line("tt", "-40n", small=64.0 * 1.025)]


def tt_rate_lines():
    return [rate_line("tt", "50k", 1.0, pulses=2), rate_line("tt", "100k", 0.985), rate_line("tt", "200k", 0.9)]


def write(tmp_path, current_lines, rate_lines):
    (tmp_path / "current.log").write_text("\n".join(current_lines + [SOURCE]) + "\n")
    (tmp_path / "rate.log").write_text("\n".join(rate_lines + [SOURCE]) + "\n")


def run(tmp_path, corners="tt", currents="0,10n,20n,40n,-10n,-20n,-40n", rates="50k,100k,200k"):
    return input_range.main(["--current-log", str(tmp_path / "current.log"), "--rate-log", str(tmp_path / "rate.log"),
                             "--corners", corners, "--currents", currents, "--rates", rates,
                             "--out", str(tmp_path / "table.md")])


def summary(tmp_path, corner):
    lines = (tmp_path / "table.md").read_text().splitlines()
    return [cell.strip() for cell in next(line for line in lines if line.startswith(f"| {corner} |")).split("|")[1:-1]]


def test_spice_numbers():
    assert input_range.spice_number("20n") == pytest.approx(2e-8)
    assert input_range.spice_number("-20n") == pytest.approx(-2e-8)
    assert input_range.spice_number("100k") == pytest.approx(1e5)
    assert input_range.spice_number("1meg") == pytest.approx(1e6)
    assert input_range.spice_number("0.0") == 0
    with pytest.raises(input_range.RangeError):
        input_range.spice_number("20x")


def test_largest_held_of_each_sign_and_rate(tmp_path, capsys):
    write(tmp_path, tt_current_lines(), tt_rate_lines())
    assert run(tmp_path) == 0
    row = summary(tmp_path, "tt")
    assert row[1] == "20" and row[2].startswith("40 nA: 400 fC peak -2.5%")
    assert row[3] == "10" and row[4] == "20 nA: margin_pcas_mv -5"
    assert row[5] == "100" and row[6].startswith("200 kHz: last peak -10.0%")
    assert "# Input current and rate range" in capsys.readouterr().out


def test_order_of_the_log_does_not_matter(tmp_path):
    write(tmp_path, tt_current_lines()[::-1], tt_rate_lines()[::-1])
    assert run(tmp_path) == 0
    assert summary(tmp_path, "tt")[1:6:2] == ["20", "10", "100"]


def test_a_failure_below_a_held_value_bounds_the_range(tmp_path):
    lines = tt_current_lines()
    lines[1] = current_line("tt", "10n", full=260 * 1.03)
    rates = [rate_line("tt", "50k", 0.97, pulses=2), rate_line("tt", "100k", 1.0), rate_line("tt", "200k", 1.0)]
    write(tmp_path, lines, rates)
    assert run(tmp_path) == 0
    row = summary(tmp_path, "tt")
    assert row[1] == "below 10" and row[2].startswith("10 nA: 400 fC peak +3.0%")
    assert row[5] == "below 50"


def test_every_listed_value_held(tmp_path):
    write(tmp_path, tt_current_lines()[:3] + tt_current_lines()[4:5], tt_rate_lines()[:2])
    assert run(tmp_path, currents="0,10n,20n,-10n", rates="50k,100k") == 0
    row = summary(tmp_path, "tt")
    assert row[1:5] == ["20", "every listed nA held", "10", "every listed nA held"]
    assert row[5] == "100"


def test_unsettled_train_is_not_held(tmp_path):
    write(tmp_path, tt_current_lines(), [rate_line("tt", "50k", 1.0, pulses=2),
                                         rate_line("tt", "100k", 0.99, previous_over_single=0.999),
                                         rate_line("tt", "200k", 0.9)])
    assert run(tmp_path) == 0
    assert summary(tmp_path, "tt")[5] == "50"
    assert "not settled" in summary(tmp_path, "tt")[6]


def test_failed_run_is_not_held(tmp_path):
    lines = tt_current_lines()
    lines[2] = "input_current tt idc=20n: ngspice: Error: The operating point could not be simulated, and 1 more; see x"
    write(tmp_path, lines, tt_rate_lines())
    assert run(tmp_path) == 0
    row = summary(tmp_path, "tt")
    assert row[1] == "10" and row[2].startswith("20 nA: run failed: ngspice: Error")


@pytest.mark.parametrize("case", ["no reference", "missing run", "wrong current", "garbled", "no figures",
                                  "missing corner"])
def test_incomplete_runs_fail(tmp_path, capsys, case):
    lines, corners = tt_current_lines(), "tt"
    if case == "no reference":
        lines = lines[1:]
    elif case == "missing run":
        del lines[3]
    elif case == "wrong current":
        lines[2] = current_line("tt", "0.0", at="20n")
    elif case == "garbled":
        lines[2] = "input_current tt: idc=20n"
    elif case == "no figures":
        lines[2] = lines[2].replace("peak_400fc_mv", "peak_mv")
    else:
        corners = "tt,slow_cold"
    write(tmp_path, lines, tt_rate_lines())
    assert run(tmp_path, corners=corners) == 1
    assert "input_range:" in capsys.readouterr().err
    assert not (tmp_path / "table.md").exists()


def test_missing_log_fails(tmp_path, capsys):
    write(tmp_path, tt_current_lines(), tt_rate_lines())
    (tmp_path / "rate.log").unlink()
    assert run(tmp_path) == 1
    assert "does not exist" in capsys.readouterr().err
