# ---------------------------------------------------------------------------------------------------
# test_datasheet.py: the datasheet's measurements and tables
# ---------------------------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import Figure, InputError  # noqa: E402


def figure(value, corner="tt_1v80_27c", iload=5e-4, row="row"):
    return Figure(row, corner, {"iload": iload}, value, "V", "schematic", f"{corner} iload={iload}")


def small_case(tmp_path):
    for name in ("config.toml", "limits.toml", "pending", "values.csv", "table.md"):
        shutil.copy(CASES / name, tmp_path / name)
    spec_dir = tmp_path / "spec"
    for bench, folder in (("vout", "tt_1v80_27c_iload_0"), ("vout", "tt_1v80_27c_iload_0.0005"),
                          ("vout", "ss_1v62_0c_iload_0"), ("vout", "ss_1v62_0c_iload_0.0005"),
                          ("loop", "tt_1v80_27c_iload_0"), ("loop", "tt_1v80_27c_iload_0.0005"),
                          ("loop", "ss_1v62_0c_iload_0"), ("loop", "ss_1v62_0c_iload_0.0005"),
                          ("wake", "tt_1v80_27c_iload_0.0005"), ("wake", "ss_1v62_0c_iload_0.0005")):
        (spec_dir / bench / folder).mkdir(parents=True)
        (spec_dir / bench / folder / "run.log").write_text("done\n")
    for n in range(1, 31):
        (spec_dir / "vout" / f"tt_1v80_27c_iload_0.0005_sample_{n}").mkdir()
        (spec_dir / "vout" / f"tt_1v80_27c_iload_0.0005_sample_{n}" / "run.log").write_text("done\n")
    return tmp_path, spec_dir


def report(items=()):
    return {"verdict": "OPEN", "checks": {"spec": {"items": list(items)}}}


# Known answers
def test_wake_known_answer():
    time, (vout, ready, pd) = datasheet.read_wave(CASES / "wake_wave.txt", 3)
    measures = datasheet.wake_measures(time, vout, ready, pd, 1.8)
    assert measures["t_pd_us"] == pytest.approx(11.0, abs=1e-6)
    assert measures["t_ready_us"] == pytest.approx(161.0, abs=1e-6)
    assert measures["wake_us"] == pytest.approx(150.0, abs=1e-6)
    assert measures["vfinal_v"] == pytest.approx(1.0, abs=1e-9)
    assert measures["overshoot_pct"] == pytest.approx(3.0, abs=1e-6)
    assert measures["settled_us"] == pytest.approx(147.0, abs=1e-6)
    assert measures["ready_error_pct"] == pytest.approx(1.35, abs=1e-6)


def test_wake_swapped_signals_fail():
    time, (vout, ready, pd) = datasheet.read_wave(CASES / "wake_wave.txt", 3)
    with pytest.raises(InputError):
        datasheet.wake_measures(time, vout, pd, ready, 1.8)


def test_loadstep_known_answer():
    time, (vout, ready, step) = datasheet.read_wave(CASES / "loadstep_wave.txt", 3)
    measures = datasheet.loadstep_measures(time, vout, step)
    assert measures["t_up_us"] == pytest.approx(260.5, abs=1e-6)
    assert measures["t_down_us"] == pytest.approx(340.5, abs=1e-6)
    assert measures["vout_before_v"] == pytest.approx(1.0, abs=1e-9)
    assert measures["vout_loaded_v"] == pytest.approx(0.995, abs=1e-9)
    assert measures["droop_mv"] == pytest.approx(200.0, abs=1e-6)
    assert measures["peak_mv"] == pytest.approx(180.0, abs=1e-6)
    assert measures["vout_min_v"] == pytest.approx(0.8, abs=1e-9)
    assert measures["vout_max_v"] == pytest.approx(1.18, abs=1e-9)
    assert measures["recovery_us"] == pytest.approx(12.99, abs=1e-6)


def test_psrr_known_answer():
    frequency, psrr = datasheet.read_curve(CASES / "psrr_curve.txt")
    assert datasheet.psrr_at(frequency, psrr, 1e4) == pytest.approx(20.0, abs=1e-6)
    assert datasheet.psrr_at(frequency, psrr, 1e3) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(InputError):
        datasheet.psrr_at(frequency, psrr, 1.0)


# Margins and the worst case
def test_margin_signs():
    assert datasheet.margin(0.95, low=0.90) == pytest.approx(0.05)
    assert datasheet.margin(0.85, low=0.90) == pytest.approx(-0.05)
    assert datasheet.margin(240, high=250) == pytest.approx(10)
    assert datasheet.margin(260, high=250) == pytest.approx(-10)
    assert datasheet.margin(1.08, low=0.90, high=1.10) == pytest.approx(0.02)
    assert datasheet.margin(0.93, low=0.90, high=1.10) == pytest.approx(0.03)
    assert datasheet.margin(1.2, low=0.90, high=1.10) == pytest.approx(-0.1)
    with pytest.raises(InputError):
        datasheet.margin(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lower_limit(order):
    figures = [figure(70.6, "tt_1v80_27c"), figure(66.9, "ff_1v98_70c")][::order]
    assert datasheet.worst(figures, low=50).corner == "ff_1v98_70c"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_upper_limit(order):
    figures = [figure(154.5, "tt_1v80_27c"), figure(187.5, "ss_1v62_0c")][::order]
    assert datasheet.worst(figures, high=250).corner == "ss_1v62_0c"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_both_limits(order):
    # 0.97 V is 0.07 V inside the lower limit, 1.0237 V is 0.0763 V inside the upper one
    figures = [figure(1.0237, "ff_1v98_70c"), figure(0.97, "ss_1v62_0c")][::order]
    assert datasheet.worst(figures, low=0.90, high=1.10).corner == "ss_1v62_0c"
    figures = [figure(1.0237, "ff_1v98_70c"), figure(0.98, "ss_1v62_0c")][::order]
    assert datasheet.worst(figures, low=0.90, high=1.10).corner == "ff_1v98_70c"


# Rows at every corner
def test_spec_lines_known_case(tmp_path):
    root, spec_dir = small_case(tmp_path)
    config = datasheet.read_config(root / "config.toml", root)
    figures = datasheet.read_values(root / "values.csv")
    pending = datasheet.read_pending(root / "pending")
    lines = datasheet.spec_lines(config, figures, pending, report(), spec_dir)
    assert len(lines) == 4 + 1 + 4 + 2 + 2
    sigma = [line for line in lines if line.row == "vout_sigma"]
    assert [(line.corner, line.at) for line in sigma] == [("tt_1v80_27c", {"iload": 5e-4})]
    assert sigma[0].margin == pytest.approx(0.0066732)
    assert sigma[0].run == "vout/tt_1v80_27c_iload_0.0005_sample_1 to _30"
    vout = [line for line in lines if line.row == "vout"]
    assert [line.margin for line in vout] == pytest.approx([0.0998, 0.0998, 0.0701, 0.0699])
    assert vout[3].run == "vout/ss_1v62_0c_iload_0.0005"
    assert vout[3].source == "schematic"
    model = [line for line in lines if line.row == "model_vout"]
    assert [line.figure for line in model] == [None, None]
    assert model[0].missing == "not built: the model and its bench are not built yet"
    summary = datasheet.summary_table(config, lines, datasheet.read_table(root / "table.md"))
    assert "| vout | 0.9 to 1.1 V | 0.9699 V | ss_1v62_0c, 500 uA | +0.0699 | met on the schematic |" in summary
    assert "| wake | at most 250 us | 187.5 us | ss_1v62_0c, 500 uA | +62.5 |" in summary


def test_missing_figure_without_reason_fails(tmp_path):
    root, spec_dir = small_case(tmp_path)
    config = datasheet.read_config(root / "config.toml", root)
    figures = [f for f in datasheet.read_values(root / "values.csv") if f.row != "wake" or f.corner != "ss_1v62_0c"]
    pending = datasheet.read_pending(root / "pending")
    with pytest.raises(InputError, match="wake has no figure"):
        datasheet.spec_lines(config, figures, pending, report(), spec_dir)
    lines = datasheet.spec_lines(config, figures, pending,
                                 report([{"name": "wake", "status": "fail", "text": "ss_1v62_0c gave no value"}]),
                                 spec_dir)
    assert [line.missing for line in lines if line.row == "wake"] == ["", "no figure: ss_1v62_0c gave no value"]


def test_where_with_note():
    corner, at = datasheet.parse_where("tt_1v80_27c iload=0.0005, sigma of 30 samples", "case")
    assert (corner, at) == ("tt_1v80_27c", {"iload": 5e-4})
    assert figure(1.0).folder == "tt_1v80_27c_iload_0.0005"


def test_missing_sample_folder_fails(tmp_path):
    root, spec_dir = small_case(tmp_path)
    shutil.rmtree(spec_dir / "vout" / "tt_1v80_27c_iload_0.0005_sample_17")
    config = datasheet.read_config(root / "config.toml", root)
    with pytest.raises(InputError, match="sample_17/run.log is missing"):
        datasheet.spec_lines(config, datasheet.read_values(root / "values.csv"),
                             datasheet.read_pending(root / "pending"), report(), spec_dir)


def test_missing_run_folder_fails(tmp_path):
    root, spec_dir = small_case(tmp_path)
    shutil.rmtree(spec_dir / "loop" / "ss_1v62_0c_iload_0")
    config = datasheet.read_config(root / "config.toml", root)
    with pytest.raises(InputError, match="run.log is missing"):
        datasheet.spec_lines(config, datasheet.read_values(root / "values.csv"),
                             datasheet.read_pending(root / "pending"), report(), spec_dir)


# Missing and garbled inputs
def test_values_missing(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("row,where,value,unit,netlist", "row,where,value"),
    lambda text: text.replace("0.9699", "0.96.99"),
    lambda text: text.replace("0.9699", "nan"),
    lambda text: text.replace(",V,schematic\n", ",V\n", 1),
    lambda text: text.replace("ss_1v62_0c iload=0.0005", "ss_1v62_0c iload"),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_values_garbled(tmp_path, edit):
    path = tmp_path / "values.csv"
    path.write_text(edit((CASES / "values.csv").read_text()))
    with pytest.raises(InputError):
        datasheet.read_values(path)


def test_wave_missing(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        datasheet.read_wave(tmp_path / "wake_wave.txt", 3)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:5],
    lambda lines: lines[:50] + [lines[50].replace("e-", "x-", 1)] + lines[51:],
    lambda lines: lines[:50] + [" ".join(lines[50].split()[:5])] + lines[51:],
    lambda lines: lines[:50] + [lines[52]] + lines[51:],
    lambda lines: [" ".join(line.split()[:2] + ["0"] + line.split()[3:]) for line in lines],
])
def test_wave_garbled(tmp_path, edit):
    path = tmp_path / "wake_wave.txt"
    path.write_text("\n".join(edit((CASES / "wake_wave.txt").read_text().splitlines())) + "\n")
    with pytest.raises(InputError):
        datasheet.read_wave(path, 3)


def test_curve_garbled(tmp_path):
    path = tmp_path / "psrr_curve.txt"
    lines = (CASES / "psrr_curve.txt").read_text().splitlines()
    path.write_text("\n".join(lines[:60] + ["-1.0e+00 3.0e+01"] + lines[61:]) + "\n")
    with pytest.raises(InputError):
        datasheet.read_curve(path)


def test_curve_named_columns(tmp_path):
    path = tmp_path / "model_psrr.txt"
    lines = (CASES / "psrr_curve.txt").read_text().splitlines()
    path.write_text("\n".join([" frequency         psrr"] + lines) + "\n")
    frequency, psrr = datasheet.read_curve(path)
    plain_frequency, plain_psrr = datasheet.read_curve(CASES / "psrr_curve.txt")
    assert np.array_equal(frequency, plain_frequency) and np.array_equal(psrr, plain_psrr)


@pytest.mark.parametrize("head", [" frequency  vout", " psrr  frequency", " frequency"])
def test_curve_wrong_names(tmp_path, head):
    path = tmp_path / "model_psrr.txt"
    lines = (CASES / "psrr_curve.txt").read_text().splitlines()
    path.write_text("\n".join([head] + lines) + "\n")
    with pytest.raises(InputError):
        datasheet.read_curve(path)


def test_table_garbled(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table.md").read_text().replace("| met on the schematic |\n", "|\n", 1))
    with pytest.raises(InputError):
        datasheet.read_table(path)


def test_command_fails_plainly(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--signoff",
                           str(tmp_path / "nothing"), "--out", str(tmp_path / "datasheet.md"),
                           "--fig", str(tmp_path / "fig")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("datasheet: ")
    assert "report.json" in done.stderr
    assert not (tmp_path / "datasheet.md").exists()


# Run folders and printed figures
def test_folder_names():
    assert datasheet.folder_at("tt_1v80_27c_iload_0.0005", "tt_1v80_27c") == {"iload": 5e-4}
    assert datasheet.folder_at("tt_1v80_27c_iload_0", "tt_1v80_27c") == {"iload": 0.0}
    assert datasheet.folder_at("tt_1v80_27c", "tt_1v80_27c") == {}
    assert datasheet.folder_at("ss_1v62_0c_iload_0", "tt_1v80_27c") is None
    assert datasheet.folder_at("tt_1v80_27c_iload", "tt_1v80_27c") is None


def test_find_run_skips_samples_and_other_loads(tmp_path):
    for name in ("tt_1v80_27c_iload_0.0005_sample_1", "tt_1v80_27c_iload_0", "tt_1v80_27c_iload_0.0005"):
        (tmp_path / "vout" / name).mkdir(parents=True)
        (tmp_path / "vout" / name / "run.log").write_text("vout = 1.0\n")
    source = datasheet.Source(tmp_path, "case")
    run = datasheet.find_run([source], "vout", "tt_1v80_27c", {"iload": 5e-4})
    assert run.folder.name == "tt_1v80_27c_iload_0.0005"
    with pytest.raises(InputError, match="no vout run"):
        datasheet.find_run([source], "vout", "ss_1v62_0c", {"iload": 5e-4})


def test_prints(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("state: bias_us = 32.001 settle_us = 33.403 vout_pd_mv = -2.07e-06\n"
                    "m_psrr_10k_db       =  4.066270e+01\n"
                    "Error: 1.83309e+224, 2 out of range for ^\n"
                    "wake_us = 154.501\n")
    prints = datasheet.read_prints(path)
    assert prints["bias_us"] == pytest.approx(32.001)
    assert prints["settle_us"] == pytest.approx(33.403)
    assert prints["vout_pd_mv"] == pytest.approx(-2.07e-6)
    assert prints["m_psrr_10k_db"] == pytest.approx(40.6627)
    assert prints["wake_us"] == pytest.approx(154.501)


def test_number_text():
    assert datasheet.number_text(42635.2) == "42635"
    assert datasheet.number_text(0.0053268, 5) == "0.0053268"
    assert datasheet.number_text(1.00026, 5) == "1.0003"
    assert datasheet.signed_text(-0.1188) == "-0.119"
    assert datasheet.signed_text(0.0) == "+0"


# The whole command on a small case
def whole_case(tmp_path):
    root, spec_dir = small_case(tmp_path)
    signoff = root / "signoff"
    signoff.mkdir()
    shutil.copy(CASES / "config.toml", signoff / "retreg.toml")
    shutil.copy(CASES / "limits.toml", root / "limits.toml")
    shutil.copy(CASES / "pending", signoff / "pending")
    top = root / "build" / "signoff" / "retreg"
    top.mkdir(parents=True)
    shutil.move(str(spec_dir), top / "spec")
    for name in ("values.csv", "table.md"):
        shutil.copy(CASES / name, top / "spec" / name)
    (top / "report.json").write_text('{"version": "1.6c", "verdict": "OPEN", "checks": {"spec": {"items": []}}}')
    for corner in ("tt_1v80_27c", "ss_1v62_0c"):
        folder = f"{corner}_iload_0.0005"
        for bench, wave in (("psrr", "psrr_curve.txt"), ("wake", "wake_wave.txt"),
                            ("loadstep", "loadstep_wave.txt"), ("powerup", None)):
            run = top / "spec" / bench / folder
            run.mkdir(parents=True, exist_ok=True)
            (run / "run.log").write_text("state: bias_us = 32 settle_us = 33.4\nwake_us = 150\nfirst_wake_us = 154.5\n")
            if wave:
                shutil.copy(CASES / wave, run / wave)
    for block in datasheet.BLOCKS:
        shutil.copy(CASES / "block.toml", signoff / f"{block}.toml")
        folder = root / "build" / "signoff" / block
        (folder / "spec").mkdir(parents=True)
        (folder / "report.json").write_text('{"verdict": "PASS", "checks": {"drc": {"status": "pass"}}}')
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                    "level,tt_1v80_27c,0.45,V,layout\nlevel,ss_1v62_0c,0.43,V,layout\n")
        for corner in ("tt_1v80_27c", "ss_1v62_0c"):
            (folder / "spec" / "block" / corner).mkdir(parents=True)
            (folder / "spec" / "block" / corner / "run.log").write_text("level = 0.45\n")
    (root / "doc" / "fig").mkdir(parents=True)
    (root / "doc" / "fig" / "layout.png").write_bytes(b"picture")
    shutil.copy(CASES / "template.md", root / "doc" / "template.md")
    return root


def run_whole(root):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--template", "doc/template.md"],
                          cwd=root, capture_output=True, text=True)


def test_whole_case(tmp_path):
    root = whole_case(tmp_path)
    done = run_whole(root)
    assert done.returncode == 0, done.stderr
    text = (root / "doc" / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by scripts/datasheet.py")
    assert "| wake | at most 250 us | 187.5 us | ss_1v62_0c, 500 uA | +62.5 |" in text
    assert "| tt_1v80_27c | 150.0 us | 154.5 us |" in text
    assert "not built: the model and its bench are not built yet" in text
    for name in datasheet.PLOTS:
        assert (root / "doc" / "fig" / name).stat().st_size > 1000


@pytest.mark.parametrize("damage", [
    lambda top: (top / "spec" / "values.csv").unlink(),
    lambda top: (top / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nvout,tt_1v80_27c,x,V,a\n"),
    lambda top: (top / "spec" / "wake" / "ss_1v62_0c_iload_0.0005" / "wake_wave.txt").unlink(),
    lambda top: (top / "spec" / "wake" / "ss_1v62_0c_iload_0.0005" / "wake_wave.txt").write_text("0 1 0 1\n"),
    lambda top: (top / "spec" / "loadstep" / "tt_1v80_27c_iload_0.0005" / "loadstep_wave.txt").write_text(""),
    lambda top: (top / "spec" / "psrr" / "tt_1v80_27c_iload_0.0005" / "psrr_curve.txt").write_text("10 x\n" * 20),
    lambda top: (top / "report.json").write_text("{"),
])
def test_whole_case_damaged(tmp_path, damage):
    root = whole_case(tmp_path)
    damage(root / "build" / "signoff" / "retreg")
    done = run_whole(root)
    assert done.returncode == 1
    assert done.stderr.startswith("datasheet: ")
    assert not (root / "doc" / "datasheet.md").exists()
    assert not (root / "doc" / "fig" / "wake.png").exists()


def test_model_curve(tmp_path):
    source = datasheet.Source(tmp_path, "case")
    assert datasheet.model_curve([source], "tt_1v80_27c") == (None, None)
    (tmp_path / "model" / "tt_1v80_27c").mkdir(parents=True)
    shutil.copy(CASES / "psrr_curve.txt", tmp_path / "model" / "tt_1v80_27c" / "model_psrr.txt")
    path, label = datasheet.model_curve([source], "tt_1v80_27c")
    assert label == "model/tt_1v80_27c/model_psrr.txt"
    assert datasheet.model_curve([source], "ss_1v62_0c") == (None, None)


@pytest.mark.parametrize("bench, expected", [
    ("model", "model against the extracted core"),
    ("seqcheck", "RTL with the model"),
    ("seqreset", "RTL"),
    ("seqflow", "routed layout"),
])
def test_source_of_command_benches(tmp_path, bench, expected):
    assert datasheet.source_text(tmp_path, "schematic", bench) == expected
