# ---------------------------------------------------------------------------------------------------
# test_flow_figures.py: reading the flow's reports
# ---------------------------------------------------------------------------------------------------
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "seqflow"
DESIGN = "retreg_seq"


# Work folder laid out as the flow leaves it
@pytest.fixture
def work(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / DESIGN / "base"
    results = tmp_path / "results" / "sky130hd" / DESIGN / "base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    for name in ("5_2_route.json", "6_report.json", "6_report.log"):
        shutil.copy(CASES / name, logs / name)
    shutil.copy(CASES / "6_final.sdc", results / "6_final.sdc")
    return tmp_path


def run(work):
    done = subprocess.run([sys.executable, str(SCRIPT), str(work), DESIGN],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def edit_json(path, **changes):
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            metrics.pop(key)
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


def route(work):
    return work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.json"


def final(work):
    return work / "logs" / "sky130hd" / DESIGN / "base" / "6_report.json"


# Known answers
def test_known_case(work):
    code, figures = run(work)
    assert code == 0
    assert figures["drc_errors"] == 3
    assert figures["antenna_nets"] == 2
    assert figures["violations"] == 5
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == 0.125
    assert figures["corners"] == 2
    assert figures["derate_early"] == 0.95
    assert figures["derate_late"] == 1.05
    assert figures["clock_period_ns"] == 1000


def test_setup_and_hold_not_swapped(work):
    edit_json(final(work), finish__timing__setup__ws=0.125, finish__timing__hold__ws=-0.25)
    code, figures = run(work)
    assert code == 0
    assert figures["setup_slack_ns"] == 0.125
    assert figures["hold_slack_ns"] == -0.25


def test_final_drc_count_not_an_iteration(work):
    edit_json(route(work), **{"detailedroute__route__drc_errors": 0})
    code, figures = run(work)
    assert code == 0
    assert figures["violations"] == 2


# Missing or garbled reports
@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_route_metric_fails(work, key):
    edit_json(route(work), **{key: None})
    code, figures = run(work)
    assert code != 0
    assert "violations" not in figures


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
@pytest.mark.parametrize("value", [None, "nan", 1e30, True])
def test_missing_or_garbled_slack_fails(work, key, value):
    edit_json(final(work), **{key: value})
    code, figures = run(work)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("value", [-1, 2.5, "3"])
def test_garbled_count_fails(work, value):
    edit_json(route(work), **{"detailedroute__route__drc_errors": value})
    code, _ = run(work)
    assert code != 0


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "6_report.log"])
def test_missing_report_fails(work, name):
    (work / "logs" / "sky130hd" / DESIGN / "base" / name).unlink()
    code, figures = run(work)
    assert code != 0
    assert figures == {}


def test_truncated_json_fails(work):
    route(work).write_text('{"detailedroute__route__drc_errors": 0,')
    code, _ = run(work)
    assert code != 0


def test_one_corner_fails(work):
    log = work / "logs" / "sky130hd" / DESIGN / "base" / "6_report.log"
    log.write_text("read_liberty -corner slow /pdk/slow.lib\n")
    code, _ = run(work)
    assert code != 0


@pytest.mark.parametrize("text", ["set_timing_derate -late 1.0500\n",
                                  "set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n",
                                  "set_timing_derate -early 0.9500\nset_timing_derate -late x\n"])
def test_missing_or_wrong_derate_fails(work, text):
    (work / "results" / "sky130hd" / DESIGN / "base" / "6_final.sdc").write_text(text)
    code, _ = run(work)
    assert code != 0


# Clock period of the flow's constraints
def sdc(work):
    return work / "results" / "sky130hd" / DESIGN / "base" / "6_final.sdc"


def test_shorter_clock_period_is_printed(work):
    sdc(work).write_text(sdc(work).read_text().replace("-period 1000.0000", "-period 500.0000"))
    code, figures = run(work)
    assert code == 0
    assert figures["clock_period_ns"] == 500


@pytest.mark.parametrize("old, new", [
    ("-period 1000.0000", "-period 1000.5000"),
    ("-period 1000.0000", "-period 2000.0000"),
    ("-period 1000.0000", "-period x"),
    ("-period 1000.0000", ""),
    ("create_clock", "# create_clock"),
    ("create_clock -name clk -period 1000.0000 [get_ports {CLK}]",
     "create_clock -name clk -period 1000.0000 [get_ports {CLK}]\n"
     "create_clock -name other -period 10.0000 [get_ports {PD}]"),
])
def test_long_or_garbled_clock_period_fails(work, old, new):
    text = sdc(work).read_text()
    assert old in text
    sdc(work).write_text(text.replace(old, new))
    code, figures = run(work)
    assert code != 0
    assert figures == {}
