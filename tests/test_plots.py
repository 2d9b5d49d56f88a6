import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

MODEL = CASES / "model_table.csv"
CORE = "* The cells of bench {bench}\n* core, extracted by Magic\n.subckt core vdd vss in\n.ends\n"


def fake_run(folder, bench, row, values, core=CORE):
    """A signoff sim run folder with one row over the Cd sweep at tt."""
    lines = ["row,where,value,unit,netlist"]
    for cd_pf, value in values.items():
        where = f"tt cdet={cd_pf * 1e-12:g}"
        lines.append(f"{row},{where},{value},,schematic")
        point = folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
        point.mkdir(parents=True)
        (point / "cells.spice").write_text(core.format(bench=bench))
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def sweep_runs(tmp_path, **changes):
    retention = {cd: 1 - cd / 1e4 for cd in plots.SWEEP_PF}
    enc = {cd: 1000 + 4 * cd for cd in plots.SWEEP_PF}
    fake_run(tmp_path / "function_cd", "function", "gain_retention", changes.get("retention", retention))
    fake_run(tmp_path / "noise_cd", "noise", "enc", changes.get("enc", enc), changes.get("core", CORE))
    return tmp_path


# model table

def test_model_table_of_the_right_format():
    model = plots.read_model(MODEL)
    assert set(model) == {0, 1}
    cd, retention, rise_ns, enc = model[1]
    assert list(cd) == list(plots.MODEL_PF)
    assert retention[3] == pytest.approx(0.95)
    assert enc[-1] == pytest.approx(9000)
    assert model[0][1][3] == pytest.approx(0.5)


def test_missing_model_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="does not exist"):
        plots.read_model(tmp_path / "table.csv")


def edited_model(tmp_path, old, new):
    text = MODEL.read_text()
    assert old in text
    path = tmp_path / "table.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("cd_pf,bootstrap", "cd,bootstrap", "header"),
    ("270,1,0.95", "270,1,high", "not a number"),
    ("330,0,0.45,100,8000\n", "", "lacks Cd = 330"),
    ("30,1,0.99,6,1200", "30,1,0.99,6", "columns"),
    ("100,0,0.75", "100,2,0.75", "bootstrap must be 0 or 1"),
    ("1000,0,0.2,300,20000", "1000,0,0.2,300,nan", "not finite"),
    ("0,0,1.0,5,1000", "0,1,1.0,5,1000", "appears twice"),
])
def test_garbled_model_table_fails(tmp_path, old, new, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_model(edited_model(tmp_path, old, new))


def test_comment_lines_are_skipped(tmp_path):
    path = edited_model(tmp_path, "cd_pf,", "# second comment\ncd_pf,")
    assert list(plots.read_model(path)[0][0]) == list(plots.MODEL_PF)


# runs

def test_missing_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="the run is missing"):
        plots.read_values(tmp_path / "noise")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\nenc,tt,3659\n", "header"),
    ("row,where,value,unit,netlist\nenc,tt,,e-,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nenc,tt,3659\n", "columns"),
    ("row,where,value,unit,netlist\n", "no figures"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(tmp_path)


def test_sweep_reads_every_point(tmp_path):
    runs = sweep_runs(tmp_path)
    cd, retention = plots.sweep(runs / "function_cd", "function", "gain_retention")
    assert list(cd) == list(plots.SWEEP_PF)
    assert retention[2] == pytest.approx(0.973)


def test_sweep_with_a_missing_point_fails(tmp_path):
    runs = sweep_runs(tmp_path, enc={cd: 2000 for cd in plots.SWEEP_PF if cd != 330})
    with pytest.raises(plots.PlotError, match="lacks Cd = 330"):
        plots.sweep(runs / "noise_cd", "noise", "enc")


def test_sweep_of_the_schematic_core_fails(tmp_path):
    runs = sweep_runs(tmp_path, core=CORE.replace("extracted by Magic", "schematic"))
    with pytest.raises(plots.PlotError, match="not from its layout"):
        plots.sweep(runs / "noise_cd", "noise", "enc")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="does not exist"):
        plots.read_wave(tmp_path, "function_cd.txt", 3e-6)


def test_short_waveform_fails(tmp_path):
    time = np.linspace(0, 2e-6, 100)
    np.savetxt(tmp_path / "rise_csa.txt", np.column_stack([time, 0.8 + 0 * time]))
    with pytest.raises(plots.PlotError, match="not the pulse"):
        plots.read_wave(tmp_path, "rise_csa.txt", 3e-6)


def test_missing_printed_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("enc_e = 3659\nfollower_share_pct = 80.8\n")
    with pytest.raises(plots.PlotError, match="does not print csa_share_pct"):
        plots.read_printed(tmp_path, ["enc_e", "follower_share_pct", "csa_share_pct"])


# command

def test_retention_plot_is_written(tmp_path):
    runs = sweep_runs(tmp_path / "runs")
    assert plots.main(["retention_enc", "--runs", str(runs), "--model", str(MODEL), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "retention_enc.png").stat().st_size > 1000


def test_missing_model_leaves_no_plot(tmp_path, capsys):
    runs = sweep_runs(tmp_path / "runs")
    code = plots.main(["retention_enc", "--runs", str(runs), "--model", str(tmp_path / "none.csv"),
                       "--out", str(tmp_path)])
    assert code == 1
    assert "the model's table is missing" in capsys.readouterr().err
    assert not (tmp_path / "retention_enc.png").exists()


def test_missing_runs_fail_each_plot(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path), "--model", str(MODEL), "--out", str(tmp_path)]) == 1
    errors = capsys.readouterr().err
    assert all(f"plots: {name}:" in errors for name in plots.PLOTS)
    assert not list(tmp_path.glob("*.png"))
