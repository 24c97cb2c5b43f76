# ---------------------------------------------------------------------------------------------------
# test_model_bench.py: deck rewriting and failure detection of the model bench
# ---------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402
import model_fit as fit  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_in(folder):
    run = object.__new__(bench.Run)
    run.folder = folder
    return run


def test_model_circuit_replaces_the_core(tmp_path):
    lines = run_in(tmp_path).model_circuit(CASES / "bench_core.sp")
    text = "\n".join(lines)
    assert "retreg_core.spice" not in text
    assert ".control" not in text and "echo" not in text
    assert "NDUT vdd 0 vout fb inn ven ven ven 0 0 0 ven handoff 0 bor retreg_fit" in lines
    assert not any(line.upper().startswith("XDUT") for line in lines)
    assert f'.include "{ROOT / "benches" / "rail.spice"}"' in lines
    assert lines[-2:] == [f'.include "{tmp_path / "retreg_params.spice"}"', f'.include "{bench.CARD}"']


def test_model_circuit_without_core_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* empty\nVdd vdd 0 1.8\n.end\n")
    with pytest.raises(fit.FitError, match="XDUT"):
        run_in(tmp_path).model_circuit(deck)


def test_with_output_goes_before_endc(tmp_path):
    lines = run_in(tmp_path).with_output(CASES / "bench_core.sp", ["wrdata out.txt v(vout)"])
    end = lines.index(".endc")
    assert lines[end - 1] == "wrdata out.txt v(vout)"
    assert lines[0] == f'.include "{ROOT / "spice" / "retreg_core.spice"}"'
    assert ".end" not in lines


def test_with_output_without_control_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\nVdd vdd 0 1.8\n.end\n")
    with pytest.raises(fit.FitError, match="control"):
        run_in(tmp_path).with_output(deck, ["op"])


def test_one_thread_in_each_control_section():
    lines = ["Vdd vdd 0 1.8", ".control", "op", ".endc", ".control", "tran 1u 10u", ".endc"]
    assert bench.one_thread(lines) == ["Vdd vdd 0 1.8", ".control", "set num_threads=1", "op", ".endc",
                                       ".control", "set num_threads=1", "tran 1u 10u", ".endc"]
    own = [".control", "set num_threads=2", "op", ".endc"]
    assert bench.one_thread(own) == own


def test_run_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fit.FitError, match="SIGNOFF_"):
        bench.Run()


def test_failed_measure_is_caught():
    text = (CASES / "ngspice_failed.log").read_text()
    assert bench.FAILED_MEASURE.search(text)


@pytest.mark.parametrize("line", ["Error: no such vector v(ndut#vg)", "Timestep too small; time = 1e-6",
                                  "doAnalyses: simulation(s) aborted", "Undefined parameter [retreg_c_dd]"])
def test_fatal_lines_are_caught(line):
    assert bench.FATAL.search(line)


def test_clean_log_passes():
    text = (CASES / "ngspice_clean.log").read_text()
    assert not bench.FATAL.search(text)
    assert not bench.FAILED_MEASURE.search(text)


# ---------------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------------

def record(model, transistors, model_vg=1.2416, tr_vg=1.2417, regulating=True):
    return {"model": model, "transistors": transistors, "model_vg": model_vg, "tr_vg": tr_vg,
            "model_handoff": 1.8, "model_ok": regulating}


def regulating_values(**changes):
    values = {"vout": 1.0002, "vout_350": 1.0001, "vg": 1.24, "handoff_v": 1.8, "vdd_v": 1.8}
    values.update(changes)
    return values


@pytest.mark.parametrize("changes, expected", [
    ({}, True),
    ({"handoff_v": 0.2}, False),
    ({"vg": 1.79}, False),
    ({"vout_350": 1.0031}, False),
    ({"vout_350": 0.9971}, False),
])
def test_model_regulating(changes, expected):
    assert bench.model_regulating(regulating_values(**changes)) is expected


def test_model_regulating_missing_value_fails():
    values = regulating_values()
    del values["vout_350"]
    with pytest.raises(fit.FitError, match="vout_350"):
        bench.model_regulating(values)


def test_transistor_vout_is_the_transistors():
    assert bench.transistor_vout({"vout": 1.0003, "vg": 1.2417}, 5e-4) == [1.0003, 1.2417]
    with pytest.raises(fit.FitError, match="no vout"):
        bench.transistor_vout({"vg": 1.2417, "m_vout": 1.0002}, 5e-4)


def test_vout_record_keeps_model_and_transistors_apart():
    model = regulating_values(vout=1.00018, vg=1.2416)
    found = bench.vout_record(5e-4, model, {"vout": 1.00026, "vg": 1.2417})
    assert found == {"model": 1.00018, "transistors": 1.00026, "model_vg": 1.2416, "tr_vg": 1.2417,
                     "model_handoff": 1.8, "model_ok": True}
    assert bench.vout_record(0.0, regulating_values(handoff_v=0.1),
                             {"vout": 1.0, "vg": 1.0})["model_ok"] is False


def test_vout_record_without_transistor_vout_fails():
    with pytest.raises(fit.FitError, match="no vout"):
        bench.vout_record(5e-4, regulating_values(), {"vg": 1.2417})
    with pytest.raises(fit.FitError, match="missing"):
        bench.vout_record(5e-4, {"vout": 1.0, "vg": 1.24}, {"vout": 1.0, "vg": 1.24})


@pytest.mark.parametrize("order", [1, -1])
def test_vout_error_takes_the_worse_load(order):
    # the first load differs by -3 mV, the second by +1 mV; then the other way round
    records = {0.0: record(1.0000, 1.0030), 5e-4: record(1.0010, 1.0000)}
    records = dict(list(records.items())[::order])
    load, difference = bench.vout_error(records)
    assert load == 0.0
    assert difference == pytest.approx(-3e-3)
    records = {0.0: record(1.0010, 1.0000), 5e-4: record(1.0000, 1.0030)}
    records = dict(list(records.items())[::order])
    load, difference = bench.vout_error(records)
    assert load == 5e-4
    assert difference == pytest.approx(-3e-3)


@pytest.mark.parametrize("bad", [0.0, 5e-4])
def test_vout_error_needs_the_model_regulating(bad):
    records = {0.0: record(1.0, 1.0), 5e-4: record(1.0, 1.0)}
    records[bad]["model_ok"] = False
    with pytest.raises(fit.FitError, match="not regulating"):
        bench.vout_error(records)


def test_vout_error_without_runs_fails():
    with pytest.raises(fit.FitError):
        bench.vout_error({})


def test_vg_error_at_full_load():
    records = {0.0: record(1.0, 1.0, 1.0060, 1.0900), 5e-4: record(1.0, 1.0, 1.2672, 1.2633)}
    assert bench.vg_error(records) == pytest.approx(3.9e-3)
    with pytest.raises(fit.FitError, match="no vout run"):
        bench.vg_error({0.0: records[0.0]})


def test_worst_of_both_orders():
    assert bench.worst_of({0.0: 0.7e-3, 5e-4: -1.2e-3}) == (5e-4, -1.2e-3)
    assert bench.worst_of({5e-4: -1.2e-3, 0.0: 0.7e-3}) == (5e-4, -1.2e-3)
    assert bench.worst_of({0.0: -2.9e-3, 5e-4: 1.2e-3}) == (0.0, -2.9e-3)
    with pytest.raises(fit.FitError):
        bench.worst_of({})
    with pytest.raises(fit.FitError):
        bench.worst_of({0.0: float("nan")})


FREQUENCY = np.logspace(1, 7, 121)


def psrr_curves(spike_db, spike_at, dip_db, dip_at):
    """Transistors' PSRR and a model's that is 0.5 dB above it except for a spike and a dip."""
    transistors = 40 - 5 * np.log10(FREQUENCY)
    model = transistors + 0.5
    model[np.argmin(np.abs(FREQUENCY - spike_at))] += spike_db
    model[np.argmin(np.abs(FREQUENCY - dip_at))] -= dip_db
    return FREQUENCY, model, FREQUENCY, transistors


@pytest.mark.parametrize("spike, dip, expected, at", [(6.0, 3.0, 6.5, 1e3), (3.0, 8.0, -7.5, 1e5)])
def test_psrr_curve_takes_the_worst_point(spike, dip, expected, at):
    difference, frequency = bench.psrr_curve_difference(*psrr_curves(spike, 1e3, dip, 1e5))
    assert difference == pytest.approx(expected)
    assert frequency == pytest.approx(at)


def test_psrr_curve_with_other_frequencies_fails():
    f_model, model, f_tr, transistors = psrr_curves(6.0, 1e3, 3.0, 1e5)
    with pytest.raises(fit.FitError, match="frequencies"):
        bench.psrr_curve_difference(f_model[:-1], model[:-1], f_tr, transistors)
    with pytest.raises(fit.FitError, match="frequencies"):
        bench.psrr_curve_difference(f_model * 1.1, model, f_tr, transistors)
    model[7] = np.nan
    with pytest.raises(fit.FitError, match="finite"):
        bench.psrr_curve_difference(f_model, model, f_tr, transistors)


def test_vref_step_ratio_is_model_over_transistors():
    assert bench.vref_step_ratio(60.9, 20.3) == pytest.approx(3.0)
    assert bench.vref_step_ratio(10.0, 20.0) == pytest.approx(0.5)
    assert bench.vref_step_ratio(-1.4, 2.8) == pytest.approx(-0.5)
    with pytest.raises(fit.FitError):
        bench.vref_step_ratio(1.0, 0.0)
    with pytest.raises(fit.FitError):
        bench.vref_step_ratio(float("nan"), 1.0)


def judged(**changes):
    arguments = {
        "vout": {0.0: record(1.00018, 1.00030, 1.0060, 1.0062),
                 5e-4: record(1.00116, 1.00026, 1.2456, 1.2417)},
        "settled": {0.0: 0.72e-3, 5e-4: -1.20e-3},
        "psrr_curve": (-4.14, 2.51e5),
        "model_psrr": {"vg": 1.24, "handoff_v": 1.8, "vdd_v": 1.8},
        "model_cycle": {"vref_drift_uv": 16.9, "handoff_v": 1.8},
        "tr_cycle": {"vref_drift_uv": 20.0},
        "detector": (detector_values(), {"bor_trip_v": 0.96208}),
    }
    arguments.update(changes)
    return bench.judged_figures(**arguments)


def detector_values(**changes):
    values = {"vdd_v": 1.8, "arm_min": 1.8, "brown_reg": 1e-9, "bor_reg": 2e-6, "trip_v": 0.96251}
    values.update(changes)
    return values


def test_judged_figures_known_answers():
    lines = judged()
    values = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in lines
              if " = " in line}
    assert values["vout_err_mv"] == pytest.approx(0.90)
    assert values["vg_err_mv"] == pytest.approx(3.9)
    assert values["wake_settled_err_mv"] == pytest.approx(1.20)
    assert values["psrr_curve_err_db"] == pytest.approx(4.14)
    assert values["vref_step_ratio"] == pytest.approx(0.845)
    assert values["vbo_err_mv"] == pytest.approx(0.43)
    # every figure follows a state line
    for name in ("vout_err_mv", "psrr_curve_err_db", "vref_step_ratio", "vbo_err_mv"):
        k = next(i for i, line in enumerate(lines) if line.startswith(name))
        assert any(line.startswith("state: ") for line in lines[:k])


def test_judged_figures_need_the_model_regulating():
    vout = {0.0: record(1.0, 1.0), 5e-4: record(1.0, 1.0, regulating=False)}
    with pytest.raises(fit.FitError, match="not regulating"):
        judged(vout=vout)
    with pytest.raises(fit.FitError, match="PSRR"):
        judged(model_psrr={"vg": 1.79, "handoff_v": 1.8, "vdd_v": 1.8})


@pytest.mark.parametrize("changes", [
    {"model_cycle": {"handoff_v": 1.8}},
    {"tr_cycle": {}},
    {"model_psrr": {"vg": 1.24, "vdd_v": 1.8}},
    {"detector": (detector_values(), {"bor_trip_v": float("nan")})},
    {"detector": (detector_values(), {})},
])
def test_judged_figures_missing_value_fails(changes):
    with pytest.raises(fit.FitError, match="missing"):
        judged(**changes)


def test_vbo_figure_either_side():
    lines = bench.vbo_figure(detector_values(trip_v=0.95908), {"bor_trip_v": 0.96208})
    assert lines[0].startswith("state: ")
    assert lines[1].startswith("vbo_err_mv = 3.0000  (")
    assert "model -3.0000 mV" in lines[1]


@pytest.mark.parametrize("changes", [{"arm_min": 0.3}, {"brown_reg": 0.4}, {"bor_reg": 0.9}])
def test_vbo_figure_needs_the_detector_armed_and_clear(changes):
    with pytest.raises(fit.FitError, match="armed and clear"):
        bench.vbo_figure(detector_values(**changes), {"bor_trip_v": 0.96208})


@pytest.mark.parametrize("name", ["trip_v", "arm_min", "brown_reg", "bor_reg"])
def test_vbo_figure_missing_model_value_fails(name):
    values = detector_values()
    del values[name]
    with pytest.raises(fit.FitError, match=name):
        bench.vbo_figure(values, {"bor_trip_v": 0.96208})
