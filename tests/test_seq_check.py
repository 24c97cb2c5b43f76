# ---------------------------------------------------------------------------------------------------
# test_seq_check.py: the seqcheck checker on waveforms with known answers
# ---------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seq_check  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
US = 1e-6
VOUT_STEP = 100e-9
ROW = {
    "OFF":    (0, 0, 0, 1, 1, 0, 0),
    "BIAS":   (1, 1, 1, 1, 1, 0, 0),
    "RAMP":   (1, 1, 1, 0, 0, 1, 0),
    "SETTLE": (1, 1, 1, 0, 0, 1, 0),
    "ON":     (1, 1, 0, 1, 0, 1, 1),
}
OUTPUTS = ["en_bias", "en_amp", "en_ss", "ramp_rst", "hdr_b", "en_bld", "ready"]
NODES = ["clk", "pd", "handoff"] + OUTPUTS + ["done", "bor", "dip"]
# the model's t_dg and V_BO at typical, and the level that a dip forces
T_DG = 1.96 * US
V_BO = 0.962
DETECTOR = (T_DG, V_BO)
DIP_LEVEL = V_BO - 0.05


# ---------------------------------------------------------------------------------------------------
# Runs by hand
# ---------------------------------------------------------------------------------------------------

def first_edge_after(t):
    """Rising CLK edges are at 0.5 us past each whole microsecond."""
    return (math.floor(t / US - 0.5) + 1.5) * US


def wake(release, handoff_after_ramp=23.7 * US):
    """Times of one wake by the state table, from PD falling at release."""
    bias = first_edge_after(release) + 1 * US
    ramp = bias + 32 * US
    handoff = ramp + handoff_after_ramp
    settle = first_edge_after(handoff) + 1 * US
    on = settle + 32 * US
    return {"BIAS": bias, "RAMP": ramp, "handoff": handoff, "SETTLE": settle, "ON": on}


def transitions(pairs):
    pairs = sorted(pairs, key=lambda pair: pair[0])
    return np.array([t for t, _ in pairs]), np.array([v for _, v in pairs])


def build(end, pd_steps, rows, handoffs, vout=None, dips=(), bor=()):
    """pd_steps [(t, level)], rows [(t, state name)], handoffs [(rise, fall)], dips [(start, end)],
    bor [(t, level)]: the run's signals, every node 0 at time 0 as in the co-simulation, and VOUT
    every 100 ns, at DIP_LEVEL in the dips unless vout is given."""
    periods = int(end / US) + 1
    clk = [(0.0, 0)] + [((k + 0.5) * US, 1) for k in range(periods)] \
        + [((k + 1.0) * US, 0) for k in range(periods)]
    signals = {"clk": transitions(clk), "pd": transitions([(0.0, 0)] + pd_steps)}
    ho = [(0.0, 0)]
    for rise, fall in handoffs:
        ho += [(rise, 1), (fall, 0)]
    signals["handoff"] = transitions(ho)
    for i, name in enumerate(OUTPUTS):
        signals[name] = transitions([(0.0, 0)] + [(t, ROW[state][i]) for t, state in rows])
    signals["done"] = transitions([(0.0, 0), (end, 1)])
    signals["dip"] = transitions([(0.0, 0)] + [(t, level) for start, stop in dips
                                               for t, level in ((start, 1), (stop, 0))])
    signals["bor"] = transitions([(0.0, 0)] + list(bor))
    time = np.arange(0, end + VOUT_STEP, VOUT_STEP)
    if vout is None:
        level = np.full_like(time, 1.0)
        for start, stop in dips:
            level[(time >= start) & (time <= stop)] = DIP_LEVEL
    else:
        level = vout(time)
    return seq_check.Waves(signals, time, level)


def one_wake(**changes):
    """PD high from 10 ns, released at 3.25 us, then ON to 300 us."""
    w = wake(3.25 * US)
    w.update(changes)
    rows = [(10e-9, "OFF"), (w["BIAS"], "BIAS"), (w["RAMP"], "RAMP"), (w["SETTLE"], "SETTLE"),
            (w["ON"], "ON")]
    return w, rows


def write(folder, waves, nodes=NODES):
    """The run as ngspice writes it: events.vcd (1 ps) and vout.txt."""
    codes = {name: chr(33 + i) for i, name in enumerate(nodes)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} {name}_d $end" for name in nodes]
    lines += ["$enddefinitions $end"]
    changes = sorted((int(round(t * 1e12)), name, int(v)) for name in nodes
                     for t, v in zip(*waves.signals[name]))
    now = None
    for ps, name, value in changes:
        if ps != now:
            lines.append(f"#{ps}")
            now = ps
        lines.append(f"{'x' if value < 0 else value}{codes[name]}")
    (folder / "events.vcd").write_text("\n".join(lines) + "\n")
    data = np.column_stack([waves.vout_time, waves.vout])
    np.savetxt(folder / "vout.txt", data, header="time v(vout)", comments="", fmt="%.12e")
    return folder / "events.vcd", folder / "vout.txt"


# ---------------------------------------------------------------------------------------------------
# One wake
# ---------------------------------------------------------------------------------------------------

def test_wake_by_the_table_has_no_errors():
    w, rows = one_wake()
    result = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                   [(w["handoff"], 1)]))
    assert result["errors"] == 0, result["failures"]
    assert result["visits"] == [1, 1, 1, 1, 1]
    assert result["ready_rises"] == 1
    assert result["vout_final"] == pytest.approx(1.0)


def test_ready_at_handoff_fails_every_settle_clock():
    # ON entered where SETTLE should be: 32 mid-cycle samples in SETTLE, READY with no end of
    # SETTLE, and an end of SETTLE with no READY
    w, _ = one_wake()
    rows = [(10e-9, "OFF"), (w["BIAS"], "BIAS"), (w["RAMP"], "RAMP"), (w["SETTLE"], "ON")]
    result = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                   [(w["handoff"], 1)]))
    assert result["errors"] == 32 + 2


def test_ready_one_clock_late():
    w, rows = one_wake()
    rows[-1] = (w["ON"] + 1 * US, "ON")
    result = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                   [(w["handoff"], 1)]))
    assert result["errors"] == 1 + 2


def test_bias_one_clock_short():
    w, rows = one_wake()
    rows[2] = (w["RAMP"] - 1 * US, "RAMP")
    result = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                   [(w["handoff"], 1)]))
    assert result["errors"] == 1


def test_handoff_needs_two_edges():
    # SETTLE taken on the first edge that samples HANDOFF: RAMP and SETTLE share their outputs,
    # so only READY one clock early shows, in one sample and in both READY checks
    w, rows = one_wake()
    rows[3] = (w["SETTLE"] - 1 * US, "SETTLE")
    rows[4] = (w["ON"] - 1 * US, "ON")
    result = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                   [(w["handoff"], 1)]))
    assert result["errors"] == 1 + 2


@pytest.mark.parametrize("late, not_off, errors", [(2e-9, 0, 0), (0.25 * US, 1, 1),
                                                   (1.25 * US, 1, 2)])
def test_off_within_nanoseconds(late, not_off, errors):
    # PD cut in ON at 200.25 us (CLK low); OFF follows late. PD is the asynchronous reset, so OFF
    # on the next clock edge is already late, and a clock later also fails the mid-cycle sample.
    w, rows = one_wake()
    cut = 200.25 * US
    rows.append((cut + late, "OFF"))
    waves = build(260 * US, [(10e-9, 1), (3.25 * US, 0), (cut, 1)], rows,
                  [(w["handoff"], cut + late)])
    result = seq_check.check(waves)
    assert sum("after PD rose" in what for _, what in result["failures"]) == not_off
    assert result["errors"] == errors
    assert result["cuts"][-1][1] == seq_check.ON
    assert result["cuts"][-1][2] is False


def test_short_pd_pulse_needs_off_at_once():
    # a 200 ns PD pulse in BIAS with no clock edge inside it: OFF 2 ns after PD rises passes,
    # outputs held through the pulse fail
    w, rows = one_wake()
    cut = w["BIAS"] + 10.25 * US
    restart = wake(cut + 0.2 * US)
    later = [(cut + 2e-9, "OFF"), (restart["BIAS"], "BIAS"), (restart["RAMP"], "RAMP"),
             (restart["SETTLE"], "SETTLE"), (restart["ON"], "ON")]
    pd = [(10e-9, 1), (3.25 * US, 0), (cut, 1), (cut + 0.2 * US, 0)]
    rows_ok = rows[:2] + later
    result = seq_check.check(build(320 * US, pd, rows_ok, [(restart["handoff"], 1)]))
    assert result["errors"] == 0, result["failures"]
    assert result["cuts"][-1][1:] == (seq_check.BIAS, True, 10, pytest.approx(0.2 * US))
    held = rows[:2] + [(first_edge_after(cut), "OFF")] + later[1:]
    result = seq_check.check(build(320 * US, pd, held, [(restart["handoff"], 1)]))
    assert [what for _, what in result["failures"] if "after PD rose" in what] == \
        ["not OFF 5.0 ns after PD rose"]


@pytest.mark.parametrize("offset, errors", [(0.0, 1), (3e-9, 1), (10e-9, 2), (0.3 * US, 2)])
def test_output_moves_only_on_a_cause(offset, errors):
    # EN_SS falls and rises again offset after the edge 10 us into BIAS: just after the edge the
    # second move is a glitch of one cause, later neither move has a cause
    w, rows = one_wake()
    edge = w["BIAS"] + 10 * US
    waves = build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows, [(w["handoff"], 1)])
    times, values = waves.signals["en_ss"]
    extra = [(edge + offset, 0), (edge + offset + 1e-9, 1)]
    pairs = sorted(list(zip(times, values)) + extra, key=lambda pair: pair[0])
    waves.signals["en_ss"] = (np.array([t for t, _ in pairs]), np.array([v for _, v in pairs]))
    result = seq_check.check(waves)
    moved = [what for _, what in result["failures"] if "moved" in what]
    if offset <= 3e-9:
        assert moved == ["en_ss moved twice after one edge"]
    else:
        assert moved == ["en_ss moved with no clock edge or PD rise"] * errors
    assert result["errors"] == len(moved)


def test_cut_phase_is_read_from_clk():
    w, rows = one_wake()
    waves = build(260 * US, [(10e-9, 1), (3.25 * US, 0), (200.75 * US, 1)], rows + [
        (200.75 * US, "OFF")], [(w["handoff"], 200.75 * US)])
    assert seq_check.check(waves)["cuts"][-1][2] is True


# ---------------------------------------------------------------------------------------------------
# VOUT at READY
# ---------------------------------------------------------------------------------------------------

def vout_step(at_ready, later=1.0):
    """VOUT at_ready from just before READY for 5 us, then later until 20 us, then 1.0 V."""
    w, _ = one_wake()
    t_ready = w["ON"] - 200e-9

    def vout(time):
        v = np.full_like(time, 1.0)
        v[(time >= t_ready) & (time < t_ready + 5 * US)] = at_ready
        v[(time >= t_ready + 5 * US) & (time < t_ready + 20 * US)] = later
        return v
    return vout


@pytest.mark.parametrize("at_ready, errors", [(0.975, 2), (0.985, 0), (1.025, 2), (1.015, 0)])
def test_vout_within_two_percent_at_ready(at_ready, errors):
    w, rows = one_wake()
    waves = build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows, [(w["handoff"], 1)],
                  vout_step(at_ready))
    assert seq_check.check(waves)["errors"] == errors


@pytest.mark.parametrize("first, second", [(0.97, 1.04), (1.04, 0.97)])
def test_worst_vout_while_ready_either_order(first, second):
    w, rows = one_wake()
    waves = build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows, [(w["handoff"], 1)],
                  vout_step(first, second))
    messages = [what for _, what in seq_check.check(waves)["failures"] if "while READY" in what]
    assert messages == ["VOUT 40.0 mV from final while READY was high"]


def test_no_final_vout_without_a_long_on():
    w, rows = one_wake()
    waves = build(w["ON"] + 50 * US, [(10e-9, 1), (3.25 * US, 0)], rows, [(w["handoff"], 1)])
    result = seq_check.check(waves)
    assert result["vout_final"] is None
    assert any("no final VOUT" in what for what in seq_check.coverage(result))


# ---------------------------------------------------------------------------------------------------
# Coverage and the figure
# ---------------------------------------------------------------------------------------------------

# cuts of every_cut: state, where the count starts, edges after it, and PD high for 200 ns only
CUTS = [("OFF", None, 0, False), ("BIAS", "BIAS", 10, False), ("RAMP", "RAMP", 10, False),
        ("SETTLE", "SETTLE", 10, False), ("ON", "ON", 5, False),
        ("RAMP", "sampled", 0, False), ("BIAS", "BIAS", 31, False), ("SETTLE", "SETTLE", 31, False),
        ("BIAS", "BIAS", 10, True), ("SETTLE", "SETTLE", 10, True)]


def every_cut(fault=None, cuts=CUTS, short=1 * US, long=4 * US, bor_at=3.2 * US, cleared=5e-9):
    """PD cut into each state with CLK high and low, and into the edge cases of the self-checking
    bench, then a wake with a short and a long dip of VOUT in ON (short, long: their lengths, None
    to leave one out), cut by PD, then a last long ON; fault='ready_at_handoff' raises READY where
    SETTLE begins. BOR rises bor_at into the long dip (None: never) and falls cleared after PD."""
    pd_steps = [(10e-9, 1)]
    rows = [(10e-9, "OFF")]
    handoffs = []
    dips = []
    bor = []
    start = 5 * US

    def follow(w, until):
        for name in ["BIAS", "RAMP", "SETTLE", "ON"]:
            if w[name] < until:
                shown = "ON" if fault and name == "SETTLE" else name
                if not (fault and name == "ON"):
                    rows.append((w[name], shown))
        if w["handoff"] < until:
            handoffs.append((w["handoff"], until))

    for state, counted_from, cycles, pulse in cuts:
        for cut_high in (True, False):
            release = math.floor(start / US) * US + (0.75 if cut_high else 0.25) * US
            w = wake(release)
            pd_steps.append((release, 0))
            if counted_from is None:
                entered = first_edge_after(release)
            elif counted_from == "sampled":
                entered = first_edge_after(w["handoff"])
            else:
                entered = w[counted_from]
            cut = entered + cycles * US + (0.25 if cut_high else 0.75) * US
            follow(w, cut)
            pd_steps.append((cut, 1))
            rows.append((cut, "OFF"))
            if pulse:
                # PD falls 200 ns later, and the wake that follows is cut in BIAS
                pd_steps.append((cut + 0.2 * US, 0))
                w = wake(cut + 0.2 * US)
                cut = w["BIAS"] + 5 * US + (0.25 if cut_high else 0.75) * US
                follow(w, cut)
                pd_steps.append((cut, 1))
                rows.append((cut, "OFF"))
            start = cut + 6 * US

    # brown-out wake
    release = math.floor(start / US) * US + 0.25 * US
    w = wake(release)
    pd_steps.append((release, 0))
    at = w["ON"] + 10.25 * US
    for length in (short, long):
        if length is not None:
            dips.append((at, at + length))
            at += length + 50 * US
    if long is not None and bor_at is not None:
        bor.append((dips[-1][0] + bor_at, 1))
    cut = math.floor(at / US) * US + 0.75 * US
    follow(w, cut)
    pd_steps.append((cut, 1))
    rows.append((cut, "OFF"))
    if bor:
        bor.append((cut + cleared, 0))
    start = cut + 6 * US

    release = math.floor(start / US) * US + 0.25 * US
    w = wake(release)
    pd_steps.append((release, 0))
    follow(w, np.inf)
    handoffs[-1] = (w["handoff"], 1)
    return build(w["ON"] + 150 * US, pd_steps, rows, handoffs, dips=dips, bor=bor)


def test_every_cut_prints_zero_errors():
    result = seq_check.check(every_cut(), DETECTOR)
    assert seq_check.coverage(result) == []
    lines = seq_check.report(result)
    assert "errors = 0" in lines, lines
    assert lines[1] == ("state: PD cuts with CLK high/low OFF=1/1 BIAS=5/5 RAMP=2/2 SETTLE=3/3 "
                        "ON=2/1")
    assert lines[2] == ("state: PD cuts with CLK high/low in RAMP after HANDOFF was first sampled "
                        "1/1, BIAS at count 31 1/1, SETTLE at count 31 1/1, BIAS, a pulse shorter "
                        "than a clock 1/1, SETTLE, a pulse shorter than a clock 1/1")


@pytest.mark.parametrize("left_out", range(5, 10))
def test_every_edge_case_is_needed(left_out):
    cuts = CUTS[:left_out] + CUTS[left_out + 1:]
    result = seq_check.check(every_cut(cuts=cuts), DETECTOR)
    assert result["errors"] == 0
    missing = seq_check.coverage(result, edge_cases=True)
    assert len(missing) == 2, missing
    assert not any(line.startswith("errors") for line in seq_check.report(result))
    assert seq_check.coverage(result) == []


def test_every_cut_with_ready_at_handoff_prints_errors():
    lines = seq_check.report(seq_check.check(every_cut("ready_at_handoff"), DETECTOR))
    figure = [line for line in lines if line.startswith("errors = ")]
    assert figure and int(figure[0].split("=")[1]) > 0


def test_one_wake_prints_no_figure():
    w, rows = one_wake()
    lines = seq_check.report(seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                                   [(w["handoff"], 1)])))
    assert not any(line.startswith("errors") for line in lines)
    assert "no figure: no PD cut in BIAS with CLK high" in lines


# ---------------------------------------------------------------------------------------------------
# Brown-out detector
# ---------------------------------------------------------------------------------------------------

def bor_failures(result):
    return [what for _, what in result["failures"] if "BOR" in what]


def test_bor_set_by_the_long_dip_only():
    result = seq_check.check(every_cut(), DETECTOR)
    assert result["errors"] == 0, result["failures"]
    bor = result["bor"]
    assert (bor["long"], bor["short"], bor["cleared"], bor["wakes_after_clear"]) == (1, 1, 1, 1)
    assert bor["vout_in_dips"] == [pytest.approx(DIP_LEVEL)] * 2
    assert seq_check.report(result)[5] == (
        "state: BOR dips long = 1 short = 1 highest VOUT in a dip = 0.9120 V bor_rises = 1 "
        "cleared = 1 wakes_after_clear = 1")


@pytest.mark.parametrize("changes, message", [
    ({"bor_at": None}, "BOR low 4.96 us after a dip of 4.00 us began, before READY fell"),
    ({"bor_at": 1.5 * US}, "BOR rose 1.500 us into a dip, sooner than t_dg"),
    ({"cleared": 50e-9}, "BOR still high after READY fell"),
])
def test_bor_timing_faults(changes, message):
    result = seq_check.check(every_cut(**changes), DETECTOR)
    assert bor_failures(result) == [message]
    assert result["errors"] == 1


def test_bor_late_but_within_budget_passes():
    result = seq_check.check(every_cut(bor_at=T_DG + 2.9 * US), DETECTOR)
    assert result["errors"] == 0, result["failures"]


def test_bor_set_by_a_short_dip_fails():
    # BOR rises 0.5 us after the short dip ends and stays up to the end of the run
    waves = every_cut(bor_at=None)
    short_start = seq_check.dips(waves)[0][0]
    times, values = waves.signals["bor"]
    pairs = sorted([(short_start + 1.5 * US, 1)] + list(zip(times, values)))
    waves.signals["bor"] = (np.array([t for t, _ in pairs]), np.array([v for _, v in pairs]))
    result = seq_check.check(waves, DETECTOR)
    assert bor_failures(result) == ["BOR high with no long dip of VOUT in ON"]


@pytest.mark.parametrize("value", [1, -1])
def test_bor_high_or_unknown_in_a_wake_fails(value):
    w, rows = one_wake()
    bor = [(w["RAMP"] + 5 * US, value), (w["RAMP"] + 6 * US, 0)]
    result = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                   [(w["handoff"], 1)], bor=bor), DETECTOR)
    expected = "BOR unknown" if value < 0 else "BOR high with no long dip of VOUT in ON"
    assert bor_failures(result) == [expected]
    assert result["errors"] == 1


@pytest.mark.parametrize("changes, unjudged", [
    ({"long": 2.5 * US}, "neither short nor long"),
    ({"short": None}, None),
    ({"long": None}, None),
])
def test_bor_dips_that_leave_no_figure(changes, unjudged):
    result = seq_check.check(every_cut(**changes), DETECTOR)
    missing = seq_check.coverage(result, edge_cases=True)
    assert missing
    if unjudged:
        assert any(unjudged in what for what in missing), missing
    assert not any(line.startswith("errors") for line in seq_check.report(result))


def test_bor_dip_above_v_bo_leaves_no_figure():
    result = seq_check.check(every_cut(), (T_DG, DIP_LEVEL - 0.01))
    assert sum("not below V_BO" in what for what in seq_check.coverage(result, True)) == 2


def test_bor_dips_without_detector_leave_no_figure():
    result = seq_check.check(every_cut())
    missing = seq_check.coverage(result, edge_cases=True)
    assert sum("no t_dg and V_BO" in what for what in missing) == 2


def test_vout_band_waits_for_the_dip_recovery():
    # VOUT 30 mV high for 5 us from 30 or 42 us after the long dip's end: within DIP_RECOVERY it
    # is not judged, later it fails the band
    base = every_cut()
    _, end = seq_check.dips(base)[1]
    for after, failed in ((30 * US, 0), (42 * US, 1)):
        waves = every_cut()
        bump = (waves.vout_time >= end + after) & (waves.vout_time < end + after + 5 * US)
        waves.vout[bump] = 1.03
        messages = [what for _, what in seq_check.check(waves, DETECTOR)["failures"]
                    if "while READY" in what]
        assert len(messages) == failed


def test_detector_from_the_fitted_parameters():
    t_dg, v_bo = seq_check.read_detector(CASES / "retreg_params.spice", 1.8)
    assert t_dg == pytest.approx(1.96e-6)
    assert v_bo == pytest.approx((0.4475 - 0.00031) / 0.464912281)
    _, v_bo_low = seq_check.read_detector(CASES / "retreg_params.spice", 1.62)
    assert v_bo - v_bo_low == pytest.approx(0.0191 * 0.18 / 0.464912281)


def test_detector_with_a_parameter_missing_fails(tmp_path):
    text = (CASES / "retreg_params.spice").read_text()
    path = tmp_path / "retreg_params.spice"
    path.write_text(text.replace(".param retreg_t_dg=1.96e-06\n", ""))
    with pytest.raises(seq_check.WaveformError, match="no t_dg"):
        seq_check.read_detector(path, 1.8)
    with pytest.raises(seq_check.WaveformError):
        seq_check.read_detector(tmp_path / "none.spice", 1.8)


def test_main_with_the_detector(tmp_path, capsys):
    events, vout = write(tmp_path, every_cut())
    assert seq_check.main([str(events), str(vout), "--detector",
                           str(CASES / "retreg_params.spice"), "--vdd", "1.8"]) == 0
    assert "errors = 0" in capsys.readouterr().out
    assert seq_check.main([str(events), str(vout)]) == 0
    out = capsys.readouterr().out
    assert "errors" not in out and "no t_dg and V_BO" in out
    assert seq_check.main([str(events), str(vout), "--vdd", "1.8"]) == 1
    assert seq_check.main([str(events), str(vout), "--detector", str(tmp_path / "none"),
                           "--vdd", "1.8"]) == 1


# ---------------------------------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    w, rows = one_wake()
    events, vout = write(tmp_path, build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                         [(w["handoff"], 1)]))
    result = seq_check.check(seq_check.load(events, vout))
    assert result["errors"] == 0
    assert result["ready_rises"] == 1
    assert result["end"] == pytest.approx(300 * US)


@pytest.mark.parametrize("unknown", ["x", "z", "X", "Z"])
def test_unknown_output_in_a_zero_row_fails(tmp_path, unknown):
    # EN_BLD, 0 in BIAS, goes unknown on the edge 10 us into BIAS and back to 0 three edges later,
    # so three mid-cycle samples fail
    w, rows = one_wake()
    waves = build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows, [(w["handoff"], 1)])
    times, values = waves.signals["en_bld"]
    start = w["BIAS"] + 10 * US
    pairs = sorted(list(zip(times, values)) + [(start, -1), (start + 3 * US, 0)],
                   key=lambda pair: pair[0])
    waves.signals["en_bld"] = (np.array([t for t, _ in pairs]), np.array([v for _, v in pairs]))
    events, vout = write(tmp_path, waves)
    text = events.read_text()
    code = text.split("en_bld_d")[0].split()[-1]
    assert f"\nx{code}\n" in text
    events.write_text(text.replace(f"\nx{code}\n", f"\n{unknown}{code}\n"))
    changes, read = seq_check.read_vcd(events)["en_bld"]
    assert list(read[changes == start]) == [-1]
    result = seq_check.check(seq_check.load(events, vout))
    held = [what for _, what in result["failures"] if "in BIAS" in what]
    assert held == ["outputs (1, 1, 1, 1, 1, -1, 0) in BIAS"] * 3


def test_missing_node_fails(tmp_path, capsys):
    w, rows = one_wake()
    nodes = [name for name in NODES if name != "ready"]
    events, vout = write(tmp_path, build(300 * US, [(10e-9, 1)], rows, []), nodes)
    with pytest.raises(seq_check.WaveformError, match="no signal ready"):
        seq_check.load(events, vout)
    assert seq_check.main([str(events), str(vout)]) == 1
    assert "errors" not in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("$timescale 1 ps $end", "$timescale 1 parsec $end", "timescale"),
    ("$enddefinitions $end", "", "no \\$timescale or \\$enddefinitions"),
    ("$var wire 1 ! clk_d $end", "$var wire 4 ! clk_d $end", "not a one-bit"),
    ("\n#10000\n", "\n#1x000\n", "time '#1x000'"),
    ("\n1\"\n", "\n2\"\n", "value change '2\""),
    ("\n1\"\n", "\n1?\n", "value change '1\\?'"),
    ("\n#3250000\n", "\n#3\n", "goes back in time"),
])
def test_garbled_events_fail(tmp_path, old, new, message):
    w, rows = one_wake()
    events, _ = write(tmp_path, build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                      [(w["handoff"], 1)]))
    text = events.read_text()
    assert old in text
    events.write_text(text.replace(old, new, 1))
    with pytest.raises(seq_check.WaveformError, match=message):
        seq_check.read_vcd(events)


def test_empty_events_fail(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text("")
    with pytest.raises(seq_check.WaveformError):
        seq_check.read_vcd(path)


@pytest.mark.parametrize("text", ["", "time v(vout)\n", "time v(vout)\n0 1\n1e-9 x\n",
                                  "time v(vdd)\n0 1\n1e-7 1\n", "time v(vout)\n0 1\n1e-7\n",
                                  "time v(vout)\n1e-7 1\n0 1\n"])
def test_garbled_vout_fails(tmp_path, text):
    path = tmp_path / "vout.txt"
    path.write_text(text)
    with pytest.raises(seq_check.WaveformError):
        seq_check.read_vout(path)


def test_missing_file_fails(tmp_path):
    assert seq_check.main([str(tmp_path / "none.vcd"), str(tmp_path / "none.txt")]) == 1


# ---------------------------------------------------------------------------------------------------
# HANDOFF at a clock edge
# ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("sampled_at, errors", [(0, 0), (1, 0), (2, 3)])
def test_handoff_at_the_same_time_as_an_edge(sampled_at, errors):
    # HANDOFF rises with the edge 20 us into RAMP: the sequencer may take it on that edge or the
    # next, but not later
    w, _ = one_wake()
    edge = w["RAMP"] + 20 * US
    settle = edge + (1 + sampled_at) * US
    rows = [(10e-9, "OFF"), (w["BIAS"], "BIAS"), (w["RAMP"], "RAMP"), (settle, "SETTLE"),
            (settle + 32 * US, "ON")]
    result = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows, [(edge, 1)]))
    assert result["ambiguous_edges"] == 1
    assert result["errors"] == errors


@pytest.mark.parametrize("offset, counted", [(-1e-9, True), (1e-9, False)])
def test_handoff_a_nanosecond_from_an_edge(offset, counted):
    # one nanosecond is no tie: HANDOFF before the edge is taken on it, after it on the next
    w, _ = one_wake()
    edge = w["RAMP"] + 20 * US
    settle = edge + (1 if counted else 2) * US
    rows = [(10e-9, "OFF"), (w["BIAS"], "BIAS"), (w["RAMP"], "RAMP"), (settle, "SETTLE"),
            (settle + 32 * US, "ON")]
    result = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                   [(edge + offset, 1)]))
    assert result["ambiguous_edges"] == 0
    assert result["errors"] == 0


# ---------------------------------------------------------------------------------------------------
# Segments
# ---------------------------------------------------------------------------------------------------

def test_segments_count_together():
    w, rows = one_wake()
    good = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                 [(w["handoff"], 1)]))
    late = rows[:-1] + [(w["ON"] + 1 * US, "ON")]
    bad = seq_check.check(build(300 * US, [(10e-9, 1), (3.25 * US, 0)], late,
                                [(w["handoff"], 1)]))
    for first, second in [(good, bad), (bad, good)]:
        combined = seq_check.combine([first, second])
        assert combined["errors"] == 3
        assert combined["visits"] == [2, 2, 2, 2, 2]
        assert combined["ready_rises"] == 2
        assert combined["end"] == pytest.approx(600 * US)
        assert all(what.startswith("segment ") for _, what in combined["failures"])


def test_segment_without_final_vout_prints_no_figure():
    w, rows = one_wake()
    good = seq_check.check(every_cut(), DETECTOR)
    short = seq_check.check(build(w["ON"] + 50 * US, [(10e-9, 1), (3.25 * US, 0)], rows,
                                  [(w["handoff"], 1)]))
    lines = seq_check.report(seq_check.combine([good, short]))
    assert not any(line.startswith("errors") for line in lines)
    assert "no figure: no final VOUT (ON for 100 us at the end)" in lines


def test_odd_file_count_fails(tmp_path):
    assert seq_check.main([str(tmp_path / "events.vcd")]) == 1
