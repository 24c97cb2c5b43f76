# ---------------------------------------------------------------------------------------------------
# test_model_osdi.py: the compiled model against the fit's equations
# ---------------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402
import model_fit as fit  # noqa: E402

# A card of the fitted parameters' order of size. r_out is low so that VG stays within the supply
# over the amplifier's whole input range.
PARAMETERS = {
    "vref0": 0.4475, "k_line": 0.0191, "r_ref": 42.5e6, "c_hold": 20.1e-12, "c_dd": 102e-15,
    "c_ref": 350e-15, "c_dh": 15e-15, "r_filt": 5.15e6, "v_buf": 0.88e-3, "i_buf": 233e-9,
    "g_buf": 2.09e-6, "i_ramp": 20.7e-9, "c_ramp": 4e-12, "v_cmp": 5.8e-3, "q_ho": -31e-15,
    "q_en": 37.5e-15, "q_dis": -4.8e-15, "gm": 9.3e-6, "r_out": 8e6, "i_max": 2.58e-7,
    "v_os": -3.45e-4, "c_c": 12.4e-12, "g_pd": 4.45e-4, "k_pass": 6.22e-5, "v_t": 0.1235,
    "n": 1.163, "lambda": 0.597, "sigma": 0.0207, "r_bld": 400e3, "r_div": 5e6,
    "beta": 0.44743, "c_fb": 75e-15, "i_q": 2.06e-6, "i_ss": 258e-9, "i_pd": 1.07e-9,
    "k_bo": 0.46491, "v_bor": -0.31e-3, "t_bor": 1.8e-6, "t_dg": 1.96e-6, "i_bor": 82.7e-9,
    "q_bor_en": 17e-15, "q_bor_low": -5.8e-15, "q_bor_cross": 5.1e-15, "c_bor": 110e-15,
    "r_bor": 470e6,
}
VDD = 1.8
VOUT = 1.0


def card_lines(card=bench.CARD, leave_out=None):
    """The committed card, with one parameter's assignment taken out when asked."""
    text = Path(card).read_text()
    if leave_out is not None:
        text, found = re.subn(rf"\s{leave_out}=\{{retreg_{leave_out}\}}", "", text)
        assert found == 1, f"the card has no {leave_out}"
    return text.splitlines()


def operating_points(folder, card):
    """The model with both enables high, the soft-start off (VSET = 0), VOUT held at 1 V and INN
    swept below VSET, so the amplifier alone sets VG and the follower feeds the VOUT source."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert bench.OSDI.is_file(), f"{bench.OSDI} is missing: make build/model/retreg.osdi"
    assert bench.OSDI.stat().st_mtime >= (ROOT / "model" / "retreg.va").stat().st_mtime, \
        f"{bench.OSDI} is older than model/retreg.va: make build/model/retreg.osdi"
    deck = ["* model operating points"]
    deck += [f".param retreg_{name}={value:.9g}" for name, value in PARAMETERS.items()]
    deck += card
    deck += [
        f"Vdd vdd 0 {VDD}", f"Vout vout 0 {VOUT}", "Vinn inn 0 0",
        f"Von on 0 {VDD}", "Voff off 0 0",
        "NDUT vdd 0 vout fb inn on on off off off off off handoff off bor retreg_fit",
        ".control", f"pre_osdi {bench.OSDI}", "set wr_singlescale", "set wr_vecnames",
        "dc Vinn -0.03 0 0.002", "wrdata points.txt v(ndut#vg) i(vout) v(ndut#latch) v(ndut#ramp) v(ndut#vref)", ".endc", ".end"]
    (folder / "points.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "points.sp"], cwd=folder, capture_output=True, text=True)
    return done, folder / "points.txt"


def test_compiled_model_follows_the_fit_equations(tmp_path):
    done, path = operating_points(tmp_path, card_lines())
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not bench.FATAL.search(log), log[-2000:]
    table = fit.read_wrdata(path)
    inn = fit.column(table, "v-sweep")
    vg = fit.column(table, "v(ndut#vg)")
    current = fit.column(table, "i(vout)")
    assert len(inn) == 16

    # amplifier: VG = r_out times the current of the fit's equation at zero output voltage. The
    # latch rests a few 1e-5 above 0, so VSET holds that share of VREF.
    latch = fit.column(table, "v(ndut#latch)")
    vset = (1 - latch) * fit.column(table, "v(ndut#ramp)") + latch * fit.column(table, "v(ndut#vref)")
    assert np.abs(vset).max() < 1e-4
    p = PARAMETERS
    amplifier = (p["gm"], p["r_out"], p["i_max"], p["v_os"])
    expected_vg = p["r_out"] * fit.amplifier_current(amplifier, vset - inn, np.zeros_like(inn))
    assert vg == pytest.approx(expected_vg, rel=1e-4, abs=1e-6)
    assert vg.max() > VOUT + 0.6 and vg.min() < VOUT

    # follower: the VOUT source takes the pass current less the divider's
    follower = (p["k_pass"], p["v_t"], p["n"], p["lambda"], p["sigma"])
    expected = fit.follower_current(follower, vg - VOUT, np.full_like(vg, VDD - VOUT),
                                    fit.thermal_voltage(27)) - VOUT / p["r_div"]
    on = expected > 1e-8
    assert on.sum() >= 5
    assert current[on] == pytest.approx(expected[on], rel=1e-3)


def run_deck(folder, name, deck):
    (folder / name).write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not bench.FATAL.search(log), log[-2000:]
    return log


def test_compiled_detector_sets_after_t_dg_only_when_armed(tmp_path):
    # VOUT forced from 1.00 V to 0.90 V at 10 us, below V_BO = (vref0 + v_bor)/k_bo = 0.9619 V.
    # Armed at 2 us, BOR rises after the tap's delay, t_bor ln 2 and t_dg; never armed, it stays
    # low. ARM starts low because the flag latch holds either state in an operating point.
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    p = PARAMETERS
    deck = ["* model detector"]
    deck += [f".param retreg_{name}={value:.9g}" for name, value in p.items()]
    deck += card_lines()
    deck += [f"Vdd vdd 0 {VDD}", f"Von on 0 {VDD}", "Voff off 0 0",
             f"Varm arm 0 pwl(0 0 2u 0 2.01u {VDD})"]
    for name, arm in (("armed", "arm"), ("clear", "off")):
        deck += [f"V{name} force_{name} 0 pwl(0 1.0 10u 1.0 10.01u 0.9)",
                 f"R{name} force_{name} vout_{name} 1k",
                 f"N{name} vdd 0 vout_{name} fb_{name} fb_{name} on on off on off on off "
                 f"handoff_{name} {arm} bor_{name} retreg_fit"]
    deck += [".control", f"pre_osdi {bench.OSDI}", "tran 0.01u 20u 0 0.01u",
             "meas tran t_set when v(bor_armed)=0.9 rise=1",
             "meas tran clear_max max v(bor_clear) from=0 to=20u",
             "meas tran armed_before max v(bor_armed) from=0 to=10u",
             'echo "t_set = $&t_set"', 'echo "clear_max = $&clear_max"',
             'echo "armed_before = $&armed_before"', ".endc", ".end"]
    log = run_deck(tmp_path, "detector.sp", deck)
    values = fit.read_values(log)
    tap = p["c_fb"] * p["beta"] * (1 - p["beta"]) * p["r_div"]
    expected = 10e-6 + tap + p["t_bor"] * np.log(2) + p["t_dg"]
    assert values["t_set"] == pytest.approx(expected, abs=0.1e-6)
    assert values["armed_before"] < 0.01
    assert values["clear_max"] < 0.01


def test_compiled_buffer_drives_the_hold_in_ramp(tmp_path):
    # BIAS at the operating point (hold and VREF joined), then RAMP_RST falls at 1 us with CLR held
    # high, so the latch stays clear and the buffer drives the hold. The hold moves from VREF to VREF
    # + v_buf as the fit's equation gives, and VREF, on its own capacitance, does not follow it.
    # v_buf is typed large so that the buffer slews.
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    p = dict(PARAMETERS, v_buf=0.1)
    deck = ["* model hold buffer"]
    deck += [f".param retreg_{name}={value:.9g}" for name, value in p.items()]
    deck += card_lines()
    deck += [f"Vdd vdd 0 {VDD}", f"Vout vout 0 {VOUT}", "Vinn inn 0 0",
             f"Von on 0 {VDD}", "Voff off 0 0", f"Vrst rst 0 pwl(0 {VDD} 1u {VDD} 1.001u 0)",
             "NDUT vdd 0 vout fb inn on on on rst on on off handoff off bor retreg_fit",
             ".control", f"pre_osdi {bench.OSDI}", "set wr_singlescale", "set wr_vecnames",
             "tran 0.05u 60u 0 0.05u",
             "wrdata hold.txt v(ndut#vref) v(ndut#vsource) v(handoff)", ".endc", ".end"]
    run_deck(tmp_path, "buffer.sp", deck)
    table = fit.read_wrdata(tmp_path / "hold.txt")
    time, hold = fit.column(table, "time"), fit.column(table, "v(ndut#vref)")
    pin = fit.column(table, "v(ndut#vsource)")
    assert fit.column(table, "v(handoff)").max() < 0.01
    vref = p["vref0"]
    assert pin == pytest.approx(vref, abs=20e-6)
    assert hold[time < 1e-6] == pytest.approx(vref, abs=20e-6)
    driven = time > 1.1e-6
    expected = vref + p["v_buf"] - fit.buffer_distance(time[driven] - 1.0e-6, p["v_buf"], p["i_buf"],
                                                       p["g_buf"], p["c_hold"])
    assert hold[driven] == pytest.approx(expected, abs=0.2e-3)
    assert hold[-1] - vref > 0.99 * p["v_buf"]


@pytest.mark.parametrize("name", ["k_line", "sigma", "c_dd", "c_ref", "v_buf", "q_en", "v_os",
                                  "t_dg", "v_bor"])
def test_card_without_a_parameter_fails(tmp_path, name):
    done, path = operating_points(tmp_path, card_lines(leave_out=name))
    log = done.stdout + done.stderr
    assert done.returncode != 0
    assert f"Parameter {name} is out of bounds" in log
    assert bench.FATAL.search(log)
    assert not path.exists()
