# ---------------------------------------------------------------------------------------------------
# test_model_fit.py: known answers of the model's fits and comparisons
# ---------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit as fit  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- reading

def test_values_of_echo_and_measure_lines():
    values = fit.read_values((CASES / "ngspice_values.log").read_text())
    assert values["vref_op"] == pytest.approx(0.447606)
    assert values["iref_a"] == pytest.approx(6.8e-10)
    assert values["psrr_10k_db"] == pytest.approx(40.6627)
    assert values["m_vout"] == pytest.approx(1.000497)
    assert "state" not in values and "handoff_v" not in values


def test_empty_echo_is_missing():
    values = fit.read_values((CASES / "ngspice_values.log").read_text())
    with pytest.raises(fit.FitError, match="vg"):
        fit.need(values, "vref_op", "vg")


def test_points_of_tagged_lines():
    text = "ea_diff -0.1 1.1 -2.5E-07\nea_diff 0.002 1.1 1.8E-08\nother 1 2\n"
    assert fit.read_points(text, "ea_diff") == [(-0.1, 1.1, -2.5e-7), (0.002, 1.1, 1.8e-8)]
    with pytest.raises(fit.FitError):
        fit.read_points(text, "ea_level")
    with pytest.raises(fit.FitError):
        fit.read_points("ea_diff 0.1 x 2\n", "ea_diff")


def test_wrdata_columns():
    table = fit.read_wrdata(CASES / "wrdata_sweep.txt")
    assert list(table) == ["v-sweep", "i(vdd)"]
    assert table["v-sweep"] == pytest.approx([0.3, 0.4, 0.5])
    assert table["i(vdd)"][2] == pytest.approx(-1.8059720386e-12)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_wrdata_bad_input_fails(name):
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / name)


def test_thermal_voltage():
    assert fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


# ---- reference

def reference_data(vref0=0.45, k_line=0.02, r_ref=40e6, vdd=1.62):
    offsets = np.linspace(-0.1, 0.1, 11)
    line = vref0 + k_line * (vdd + offsets - 1.8)
    force = np.linspace(-4e-3, 4e-3, 9)
    given = -force / r_ref
    return offsets, line, vdd, force, given


def test_reference_known_answer():
    found, residual = fit.fit_reference(*reference_data())
    assert found["vref0"] == pytest.approx(0.45, abs=1e-6)
    assert found["k_line"] == pytest.approx(0.02, rel=1e-3)
    assert found["r_ref"] == pytest.approx(40e6, rel=1e-3)
    assert residual["reference_line_v"] < 1e-9


def test_reference_wrong_sign_fails():
    offsets, line, vdd, force, given = reference_data()
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_reference(offsets, line, vdd, force, -given)


# ---- amplifier

AMPLIFIER = (9e-6, 2e9, 2.5e-7, -3e-4)


def amplifier_points(params=AMPLIFIER):
    """Output current of a tanh transconductor with an output resistance, typed out here."""
    gm, r_out, i_max, v_os = params
    diff = np.array([-0.1, -0.05, -0.002, 0, 0.002, 0.05, 0.1])
    diff_vout = np.full_like(diff, 1.1)
    level_vout = np.array([0.9, 1.0, 1.1, 1.2, 1.3])
    diff_current = i_max * np.tanh(gm * (diff - v_os) / i_max) - diff_vout / r_out
    level_current = i_max * np.tanh(gm * (0 - v_os) / i_max) - level_vout / r_out
    return diff, diff_vout, diff_current, level_vout, level_current


def test_amplifier_known_answer():
    found, residual = fit.fit_amplifier(*amplifier_points())
    assert found["gm"] == pytest.approx(9e-6, rel=0.01)
    assert found["r_out"] == pytest.approx(2e9, rel=1e-3)
    assert found["i_max"] == pytest.approx(2.5e-7, rel=0.01)
    assert found["v_os"] == pytest.approx(-3e-4, abs=1e-5)
    assert residual["amplifier_rel"] < 0.01


def test_amplifier_offset_sign():
    found, _ = fit.fit_amplifier(*amplifier_points((9e-6, 2e9, 2.5e-7, +3e-4)))
    assert found["v_os"] == pytest.approx(3e-4, abs=1e-5)


def test_amplifier_inverted_fails():
    diff, diff_vout, current, level_vout, level_current = amplifier_points()
    with pytest.raises(fit.FitError):
        fit.fit_amplifier(diff, diff_vout, -current, level_vout, level_current)


def test_amplifier_without_limit_fails():
    diff, diff_vout, _, level_vout, level_current = amplifier_points()
    with pytest.raises(fit.FitError, match="limit"):
        fit.fit_amplifier(diff, diff_vout, 9e-6 * diff, level_vout, level_current)


# ---- follower

FOLLOWER = (6e-5, 0.12, 1.16, 0.6, 0.02)


def follower_points(params=FOLLOWER, vt=0.025865):
    """EKV-like current of the native follower, typed out here: K ln^2(1 + e^x) (1 + lambda VDS),
    x = (VGS - v_t + sigma VDS) / (2 n VT)."""
    k_pass, v_t, n, lam, sigma = params
    vgs = np.tile(np.arange(-0.7, 0.6, 0.01), 3)
    vds = np.repeat([0.6, 0.8, 1.0], len(vgs) // 3)
    x = (vgs - v_t + sigma * vds) / (2 * n * vt)
    current = k_pass * np.log(1 + np.exp(x)) ** 2 * (1 + lam * vds)
    return vgs, vds, current, vt


def test_follower_known_answer():
    found, residual = fit.fit_follower(*follower_points())
    assert found["k_pass"] == pytest.approx(6e-5, rel=0.02)
    assert found["v_t"] == pytest.approx(0.12, abs=2e-3)
    assert found["n"] == pytest.approx(1.16, rel=0.01)
    assert found["lambda"] == pytest.approx(0.6, rel=0.02)
    assert found["sigma"] == pytest.approx(0.02, abs=2e-3)
    assert residual["follower_log"] < 1e-3


def test_follower_other_answer():
    found, _ = fit.fit_follower(*follower_points((2e-4, 0.3, 1.3, 0.2, 0.04)))
    assert found["k_pass"] == pytest.approx(2e-4, rel=0.02)
    assert found["v_t"] == pytest.approx(0.3, abs=2e-3)
    assert found["n"] == pytest.approx(1.3, rel=0.01)
    assert found["lambda"] == pytest.approx(0.2, rel=0.05)
    assert found["sigma"] == pytest.approx(0.04, abs=2e-3)


def test_follower_current_typed_out():
    # one point of the model's equation by hand: VGS = 0.5 V, VDS = 0.8 V at 27 C
    x = (0.5 - 0.12 + 0.02 * 0.8) / (2 * 1.16 * 0.025865)
    expected = 6e-5 * math.log(1 + math.exp(x)) ** 2 * (1 + 0.6 * 0.8)
    assert fit.follower_current(FOLLOWER, np.array([0.5]), np.array([0.8]), 0.025865)[0] \
        == pytest.approx(expected, rel=1e-9)


def test_amplifier_current_typed_out():
    expected = 2.5e-7 * math.tanh(9e-6 * (0.01 + 3e-4) / 2.5e-7) - 1.1 / 2e9
    assert fit.amplifier_current(AMPLIFIER, np.array([0.01]), np.array([1.1]))[0] \
        == pytest.approx(expected, rel=1e-9)


def test_follower_one_drain_voltage_fails():
    vgs, vds, current, vt = follower_points()
    with pytest.raises(fit.FitError):
        fit.fit_follower(vgs, np.full_like(vds, 0.8), current, vt)


def test_follower_no_current_fails():
    vgs, vds, current, vt = follower_points()
    with pytest.raises(fit.FitError):
        fit.fit_follower(vgs, vds, current * 1e-9, vt)


# ---- hold buffer

def buffer_wave(v_buf=1.2e-3, i_buf=180e-9, g_buf=1.6e-6, pin=0.433, start=0.13, c_hold=22.5e-12):
    """The hold of the buffer's copy: charged to start through the filter until 40 us, then driven
    to pin + v_buf until 255 us, on a 0.2 us grid."""
    time = np.arange(0, 255e-6 + 1e-12, 0.2e-6)
    target = pin + v_buf
    driven = np.clip(time - 40.5e-6, 0, None)
    hold = target - fit.buffer_distance(driven, target - start, i_buf, g_buf, c_hold)
    hold[time < 40.5e-6] = start * time[time < 40.5e-6] / 40.5e-6
    return time, hold


def test_buffer_distance_typed_out():
    # a slewing start falls at i_buf / C, a small one decays with C / g_buf
    elapsed = np.array([0.0, 1e-6])
    far = fit.buffer_distance(elapsed, 1.0, 200e-9, 2e-6, 20e-12)
    assert far[0] == pytest.approx(1.0)
    assert far[0] - far[1] == pytest.approx(200e-9 * 1e-6 / 20e-12, rel=1e-3)
    near = fit.buffer_distance(np.array([10e-6]), 1e-4, 200e-9, 2e-6, 20e-12)
    assert near[0] == pytest.approx(1e-4 * math.exp(-1), rel=1e-3)


@pytest.mark.parametrize("v_buf, i_buf, g_buf, start", [
    (1.2e-3, 180e-9, 1.6e-6, 0.13),
    (-0.6e-3, 320e-9, 2.5e-6, 0.20),
    (0.9e-3, 230e-9, 2.1e-6, 0.80),
])
def test_buffer_known_answer(v_buf, i_buf, g_buf, start):
    time, hold = buffer_wave(v_buf, i_buf, g_buf, start=start)
    found, residual = fit.fit_buffer(time, hold, 0.433, 22.5e-12, 40.5e-6, 254e-6)
    assert found["v_buf"] == pytest.approx(v_buf, abs=2e-6)
    assert found["i_buf"] == pytest.approx(i_buf, rel=1e-3)
    assert found["g_buf"] == pytest.approx(g_buf, rel=1e-2)
    assert residual["buffer_rel"] < 1e-4


def test_buffer_scales_with_the_hold():
    time, hold = buffer_wave()
    found, _ = fit.fit_buffer(time, hold, 0.433, 45e-12, 40.5e-6, 254e-6)
    assert found["i_buf"] == pytest.approx(360e-9, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    ("nan", "finite"),
    ("short", "equal length"),
    ("close", "too close"),
    ("unsettled", "does not settle"),
    ("window", "points"),
])
def test_buffer_bad_run_fails(change, message):
    time, hold = buffer_wave()
    start, stop = 40.5e-6, 254e-6
    if change == "nan":
        hold[700] = float("nan")
    elif change == "short":
        hold = hold[:-1]
    elif change == "close":
        time, hold = buffer_wave(start=0.40)
    elif change == "unsettled":
        time, hold = buffer_wave(i_buf=2e-9, g_buf=2e-8)
    elif change == "window":
        start, stop = 300e-6, 400e-6
    with pytest.raises(fit.FitError, match=message):
        fit.fit_buffer(time, hold, 0.433, 22.5e-12, start, stop)


# ---- brown-out detector

def bor_figures(**changes):
    """Figures of a bor bench: trip at 0.96 V, 4% below a regulated 1.00 V, so the 1 us step to
    0.91 V crosses it 4/9 us in; the lag leaves 1 us of comparator time constant after a 0.1 us tap."""
    values = {"bor_trip_v": 0.96, "bor_margin_pct": 4.0, "bor_offset_mv": -0.31, "bor_iq_na": 82.7,
              "bor_lag_us": 4 / 9 + 0.1 + math.log(2), "bor_tdg_us": 1.96, "bor_pd_na": 0.044}
    values.update(changes)
    return values


def test_detector_known_answer():
    found, off = fit.fit_detector(bor_figures(), 53 / 114, 51 / 114, 0.1e-6)
    assert found == {"k_bo": pytest.approx(53 / 114), "v_bor": pytest.approx(-0.31e-3),
                     "t_bor": pytest.approx(1e-6), "t_dg": pytest.approx(1.96e-6),
                     "i_bor": pytest.approx(82.7e-9)}
    assert off == pytest.approx(0.044e-9)


@pytest.mark.parametrize("name", ["bor_trip_v", "bor_offset_mv", "bor_lag_us", "bor_tdg_us",
                                  "bor_iq_na", "bor_pd_na"])
def test_detector_missing_figure_fails(name):
    values = bor_figures()
    del values[name]
    with pytest.raises(fit.FitError, match=name):
        fit.fit_detector(values, 53 / 114, 51 / 114, 0.1e-6)
    values[name] = float("nan")
    with pytest.raises(fit.FitError, match=name):
        fit.fit_detector(values, 53 / 114, 51 / 114, 0.1e-6)


@pytest.mark.parametrize("k_bo, changes, message", [
    (49 / 114, {}, "BO tap"),
    (53 / 114, {"bor_lag_us": 0.5}, "lag"),
    (53 / 114, {"bor_tdg_us": -1.0}, "wrong sign"),
    (53 / 114, {"bor_margin_pct": -1.0}, "below the regulated"),
])
def test_detector_impossible_figures_fail(k_bo, changes, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit_detector(bor_figures(**changes), k_bo, 51 / 114, 0.1e-6)


def test_detector_load_known_answer():
    # 110 fF in series with 470 Mohm, seen at 1 kHz
    omega = 2 * math.pi * 1e3
    admittance = 1 / (470e6 + 1 / (1j * omega * 110e-15))
    values = {"q_on": 22.1e-15, "q_flip": 0.7e-15, "q_off": -17.0e-15, "q_drop": -5.8e-15,
              "y_bor_re": admittance.real, "y_bor_im": admittance.imag,
              "y_bo_re": 1.1 * admittance.real, "y_bo_im": 1.1 * admittance.imag}
    found, residual = fit.fit_detector_load(values)
    assert found == {"q_bor_en": pytest.approx(17.0e-15), "q_bor_low": pytest.approx(-5.8e-15),
                     "q_bor_cross": pytest.approx(5.1e-15), "c_bor": pytest.approx(110e-15),
                     "r_bor": pytest.approx(470e6)}
    assert residual == {"bor_cycle_c": pytest.approx(0.0, abs=1e-20),
                        "bor_coupling_bo_rel": pytest.approx(0.1)}
    # the state function gives back the charge as the decision falls with EN high
    assert -(found["q_bor_low"] + found["q_bor_cross"]) == pytest.approx(values["q_flip"])


@pytest.mark.parametrize("changes, message", [
    ({"q_drop": float("nan")}, "q_drop"),
    ({"y_bo_im": float("nan")}, "y_bo_im"),
    ({"y_bor_im": -6.2e-10}, "series"),
    ({"y_bor_re": -2.0e-10}, "series"),
])
def test_detector_load_bad_run_fails(changes, message):
    values = {"q_on": 22.1e-15, "q_flip": 0.7e-15, "q_off": -17.0e-15, "q_drop": -5.8e-15,
              "y_bor_re": 2.0e-10, "y_bor_im": 6.2e-10, "y_bo_re": 2.0e-10, "y_bo_im": 6.2e-10}
    values.update(changes)
    with pytest.raises(fit.FitError, match=message):
        fit.fit_detector_load(values)


# ---- comparisons

def test_worst_difference_both_orders():
    pairs = {"vout_0": (1.0000, 1.0030), "vout_500u": (1.0010, 1.0000)}
    assert fit.worst_difference(pairs) == ("vout_0", pytest.approx(-3e-3))
    assert fit.worst_difference(dict(reversed(pairs.items()))) == ("vout_0", pytest.approx(-3e-3))
    pairs = {"vout_0": (1.0010, 1.0000), "vout_500u": (1.0000, 1.0030)}
    assert fit.worst_difference(pairs) == ("vout_500u", pytest.approx(-3e-3))
    assert fit.worst_difference(dict(reversed(pairs.items()))) == ("vout_500u", pytest.approx(-3e-3))


def test_worst_difference_bad_input_fails():
    with pytest.raises(fit.FitError):
        fit.worst_difference({})
    with pytest.raises(fit.FitError):
        fit.worst_difference({"vout_0": (float("nan"), 1.0)})


def test_waveform_difference_known_answer():
    time = np.linspace(0, 400e-6, 4001)
    transistors = 1.0 + 0.0 * time
    model = 1.0 + 2e-3 * np.exp(-((time - 150e-6) / 5e-6) ** 2) - 5e-3 * (time < 100e-6)
    difference, when = fit.waveform_difference(time, model, time, transistors, 120e-6, 400e-6)
    assert difference == pytest.approx(2e-3, rel=1e-3)
    assert when == pytest.approx(150e-6, abs=0.2e-6)
    difference, _ = fit.waveform_difference(time, transistors, time, model, 120e-6, 400e-6)
    assert difference == pytest.approx(-2e-3, rel=1e-3)


def test_waveform_window_not_covered_fails():
    time = np.linspace(0, 300e-6, 301)
    with pytest.raises(fit.FitError):
        fit.waveform_difference(time, time, time, time, 100e-6, 400e-6)


def test_first_rise_known_answer():
    time = np.linspace(0, 10e-6, 11)
    signal = np.where(time < 4.5e-6, 0.0, 1.8)
    assert fit.first_rise(time, signal, 0.9) == pytest.approx(4.5e-6)
    with pytest.raises(fit.FitError):
        fit.first_rise(time, np.zeros_like(time), 0.9)
    with pytest.raises(fit.FitError):
        fit.first_rise(time, np.full_like(time, 1.8), 0.9)
