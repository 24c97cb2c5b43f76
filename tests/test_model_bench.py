# ---------------------------------------------------------------------------------------------------
# test_model_bench.py: deck rewriting and failure detection of the model bench
# ---------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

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
    assert "NDUT vdd 0 vout fb inn ven ven ven 0 0 0 ven handoff retreg_fit" in lines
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
