#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# seq_check.py: sequencer co-simulation checked against the state table
# ---------------------------------------------------------------------------------------------------
"""Check a seqcheck run: the digital nodes of the co-simulation as VCD (ngspice eprvcd) and VOUT
as a table (ngspice wrdata, one time column, vector names on the first line).

Usage: seq_check.py EVENTS.vcd VOUT.txt [EVENTS.vcd VOUT.txt ...] [--cycles]
       [--detector retreg_params.spice --vdd V]

A reference of the state table runs on the CLK, PD and HANDOFF that the sequencer saw, and the
sequencer's outputs are held to it. BOR is held to the forced dips of VOUT (DIP), judged with the
model's t_dg and V_BO from its fitted parameters. Several runs (segments of one long stimulus) are
checked each against its own final VOUT and counted together. Prints the state line and
`errors = N`; with --cycles, the spread of VOUT at READY as well. Exits 1 on a missing or unreadable
file.
"""

import argparse
import itertools
import re
import sys

import numpy as np

# ---------------------------------------------------------------------------------------------------
# State table
# ---------------------------------------------------------------------------------------------------

OFF, BIAS, RAMP, SETTLE, ON = range(5)
STATE_NAMES = ["OFF", "BIAS", "RAMP", "SETTLE", "ON"]
OUTPUTS = ["en_bias", "en_amp", "en_ss", "ramp_rst", "hdr_b", "en_bld", "ready"]
ROWS = {
    OFF:    (0, 0, 0, 1, 1, 0, 0),
    BIAS:   (1, 1, 1, 1, 1, 0, 0),
    RAMP:   (1, 1, 1, 0, 0, 1, 0),
    SETTLE: (1, 1, 1, 0, 0, 1, 0),
    ON:     (1, 1, 0, 1, 0, 1, 1),
}
N_REF = 32
N_SET = 32
SYNC_STAGES = 2
PERIOD = 1e-6
VOUT_BAND = 0.02
FINAL_WINDOW = 20e-6
FINAL_ON_LEAST = 100e-6
# An output may move this long after a rising CLK edge or PD rising (bridges and co-simulation)
CAUSE_WINDOW = 5e-9
# PD is the asynchronous reset: the outputs must be OFF this long after it rises, with no clock
OFF_WITHIN = 5e-9
# A HANDOFF or PD-release event this close to a CLK edge may be sampled either way
AMBIGUOUS = 2e-12
AMBIGUOUS_MOST = 8
SIGNALS = ["clk", "pd", "handoff", "done", "bor", "dip"] + OUTPUTS

# Brown-out detector. A dip of at least LONG_DIP t_dg must set BOR within t_dg + BOR_SET_MOST of its
# start (the detector's delay budget), one of at most SHORT_DIP t_dg must not, and BOR may rise no
# sooner than t_dg into a dip. READY falling clears it within BOR_CLEAR_WITHIN (the model's latch
# time is 10 ns). VOUT is read from DIP_SETTLE into a dip, and is not held to its band from a dip's
# start until DIP_RECOVERY after its end, while the amplifier winds VG back down.
LONG_DIP = 1.5
SHORT_DIP = 0.6
BOR_SET_MOST = 3e-6
BOR_CLEAR_WITHIN = 20e-9
DIP_SETTLE = 50e-9
DIP_RECOVERY = 40e-6


class WaveformError(Exception):
    pass


# ---------------------------------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------------------------------

class Waves:
    """Logic signals as transitions (value 1, 0, or -1 for x and z) and VOUT as samples."""

    def __init__(self, signals, vout_time, vout):
        self.signals = signals
        self.end = signals["done"][0][np.argmax(signals["done"][1] == 1)] \
            if np.any(signals["done"][1] == 1) else None
        if self.end is None:
            self.end = max(float(times[-1]) for times, _ in signals.values())
            self.end = max(self.end, float(vout_time[-1]))
        keep = vout_time <= self.end
        self.vout_time = vout_time[keep]
        self.vout = vout[keep]

    def at(self, name, times):
        changes, values = self.signals[name]
        index = np.searchsorted(changes, np.atleast_1d(times), side="right") - 1
        return np.where(index >= 0, values[np.maximum(index, 0)], -1)

    def rises(self, name):
        changes, values = self.signals[name]
        before = np.concatenate(([-1], values[:-1]))
        return changes[(values == 1) & (before != 1)]

    def falls(self, name):
        changes, values = self.signals[name]
        before = np.concatenate(([-1], values[:-1]))
        return changes[(values == 0) & (before == 1)]


def read_vcd(path):
    """Single-bit signals of a VCD file: {name without a _d suffix: (times in s, values)}."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error
    scale = None
    codes = {}
    changes = {}
    now = None
    definitions = True
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if definitions:
            if words[0] == "$timescale":
                text = "".join(words[1:-1])
                digits = text.rstrip("munpfs")
                unit = text[len(digits):]
                if not digits.isdigit() or unit not in units:
                    raise WaveformError(f"{path}:{number}: timescale '{text}'")
                scale = int(digits) * units[unit]
            elif words[0] == "$var":
                if len(words) < 6 or words[2] != "1":
                    raise WaveformError(f"{path}:{number}: not a one-bit $var")
                name = words[4]
                codes[words[3]] = name[:-2] if name.endswith("_d") else name
                changes[codes[words[3]]] = []
            elif words[0] == "$enddefinitions":
                definitions = False
            continue
        if words[0] in ("$dumpvars", "$end"):
            continue
        if words[0].startswith("#"):
            if not words[0][1:].isdigit():
                raise WaveformError(f"{path}:{number}: time '{words[0]}'")
            now = int(words[0][1:]) * scale
            continue
        value, code = words[0][0], words[0][1:]
        if value not in "01xXzZ" or code not in codes or len(words) != 1:
            raise WaveformError(f"{path}:{number}: value change '{line}'")
        changes[codes[code]].append((0.0 if now is None else now,
                                     1 if value == "1" else 0 if value == "0" else -1))
    if scale is None or definitions:
        raise WaveformError(f"{path}: no $timescale or $enddefinitions")
    missing = [name for name in SIGNALS if not changes.get(name)]
    if not codes:
        raise WaveformError(f"{path}: no signals")
    if missing:
        raise WaveformError(f"{path}: no signal {', '.join(missing)}")
    signals = {}
    for name, pairs in changes.items():
        times = np.array([t for t, _ in pairs])
        if np.any(np.diff(times) < 0):
            raise WaveformError(f"{path}: {name} goes back in time")
        signals[name] = (times, np.array([v for _, v in pairs]))
    return signals


def read_vout(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if header != ["time", "v(vout)"] or data.shape[0] < 2 or data.shape[1] != 2:
        raise WaveformError(f"{path}: not a table of time and v(vout)")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time is not increasing or values are not finite")
    return data[:, 0], data[:, 1]


def load(vcd_path, vout_path):
    return Waves(read_vcd(vcd_path), *read_vout(vout_path))


def read_detector(path, vdd):
    """(t_dg, V_BO) of the model from its fitted parameters (`.param retreg_NAME=value` lines):
    V_BO = (vref0 + k_line (VDD - 1.8) + v_bor) / k_bo."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.param\s+retreg_(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise WaveformError(f"{path}: unreadable line {line.strip()!r}") from None
    missing = [name for name in ("t_dg", "vref0", "k_line", "v_bor", "k_bo")
               if name not in values or not np.isfinite(values[name])]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    if not (values["t_dg"] > 0 and 0 < values["k_bo"] < 1):
        raise WaveformError(f"{path}: t_dg {values['t_dg']:g} s, k_bo {values['k_bo']:g}")
    v_bo = (values["vref0"] + values["k_line"] * (vdd - 1.8) + values["v_bor"]) / values["k_bo"]
    return values["t_dg"], v_bo


# ---------------------------------------------------------------------------------------------------
# Reference
# ---------------------------------------------------------------------------------------------------

def reference(edges, pd_rises, pd_falls, handoff_at_edge, flips, marks=None):
    """State timeline [(time, state)]: PD rising sets OFF at once, the rest moves on rising CLK
    edges. handoff_at_edge[k] is HANDOFF at edge k; flips holds edges whose HANDOFF is to be taken
    the other way (an event too close to call). marks, if given, gets (time, state, count) after
    every edge and PD event, where count is the state's clock count (in RAMP, the edges in a row
    that sampled HANDOFF high)."""
    events = [(t, 0, None) for t in pd_rises] + [(t, 1, None) for t in pd_falls]
    events += [(t, 2, k) for k, t in enumerate(edges)]
    events.sort(key=lambda event: (event[0], event[1]))

    timeline = []
    state = None
    pd_high = False
    count = 0
    for t, kind, k in events:
        if kind == 0:
            pd_high = True
            state, count = OFF, 0
            timeline.append((t, OFF))
            if marks is not None:
                marks.append((t, state, count))
            continue
        if kind == 1:
            pd_high = False
            count = 0
            if marks is not None:
                marks.append((t, state, count))
            continue
        if state is None or pd_high:
            continue
        sampled = bool(handoff_at_edge[k]) ^ (k in flips)
        count += 1
        if state == OFF and count == SYNC_STAGES:
            state, count = BIAS, 0
        elif state == BIAS and count == N_REF:
            state, count = RAMP, 0
        elif state == RAMP:
            count = count if sampled else 0
            if count == SYNC_STAGES:
                state, count = SETTLE, 0
        elif state == SETTLE and count == N_SET:
            state, count = ON, 0
        elif state == ON:
            count = 0
        if not timeline or timeline[-1][1] != state:
            timeline.append((t, state))
        if marks is not None:
            marks.append((t, state, count))
    return timeline


def state_at(timeline, times):
    starts = np.array([t for t, _ in timeline])
    states = np.array([s for _, s in timeline])
    index = np.searchsorted(starts, np.atleast_1d(times), side="right") - 1
    return np.where(index >= 0, states[np.maximum(index, 0)], -1)


# ---------------------------------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------------------------------

def check(waves, detector=None):
    """The run held to the state table and, with detector = (t_dg, V_BO), BOR to the dips."""
    edges = waves.rises("clk")
    pd_rises = waves.rises("pd")
    pd_falls = waves.falls("pd")
    handoff_at_edge = waves.at("handoff", edges) == 1

    # HANDOFF or PD-release events too close to a CLK edge to call: each is tried both ways
    close = []
    for t in waves.rises("handoff"):
        close += [("handoff", int(k)) for k in np.nonzero(np.abs(edges - t) < AMBIGUOUS)[0]]
    for i, t in enumerate(pd_falls):
        close += [("pd", i, int(k)) for k in np.nonzero(np.abs(edges - t) < AMBIGUOUS)[0]]
    if len(close) > AMBIGUOUS_MOST:
        return {"too_close": len(close)}

    best = None
    for choice in itertools.product([False, True], repeat=len(close)):
        flips = set()
        falls = pd_falls.copy()
        for item, flip in zip(close, choice):
            if not flip:
                continue
            if item[0] == "handoff":
                flips.add(item[1])
            else:
                _, i, k = item
                falls[i] = edges[k] + (1e-13 if falls[i] <= edges[k] else -1e-13)
        marks = []
        timeline = reference(edges, pd_rises, falls, handoff_at_edge, flips, marks)
        result = check_against(waves, edges, pd_rises, falls, timeline, marks)
        if best is None or result["errors"] < best["errors"]:
            best = result
    best["ambiguous_edges"] = len(close)
    moves = unclocked_moves(waves, edges, pd_rises)
    bor_failures, best["bor"] = brown_out(waves, detector)
    best["failures"] = sorted(best["failures"] + moves + bor_failures)
    best["errors"] += len(moves) + len(bor_failures)
    return best


def dips(waves):
    """(start, end) of every forced dip of VOUT (DIP high)."""
    falls = waves.falls("dip")
    found = []
    for start in waves.rises("dip"):
        later = falls[falls > start]
        found.append((float(start), float(later[0]) if len(later) else float(waves.end)))
    return found


def in_dip_recovery(waves, times):
    """Times from a dip's start to DIP_RECOVERY after its end."""
    times = np.asarray(times)
    inside = np.zeros(times.shape, dtype=bool)
    for start, end in dips(waves):
        inside |= (times >= start) & (times <= end + DIP_RECOVERY)
    return inside


def brown_out(waves, detector):
    """BOR held to the dips of VOUT: (failures, what the run showed). BOR may be high only from
    t_dg into a long dip in ON until BOR_CLEAR_WITHIN after READY next falls, and must be high from
    t_dg + BOR_SET_MOST into it until READY falls. A dip that cannot be judged (not in ON, VOUT not
    below V_BO, neither long nor short, or no detector given) is listed in 'unjudged'."""
    failures = []
    shown = {"long": 0, "short": 0, "cleared": 0, "wakes_after_clear": 0, "vout_in_dips": [],
             "unjudged": [], "rises": len(waves.rises("bor"))}
    ready_rises, ready_falls = waves.rises("ready"), waves.falls("ready")
    allowed, required = [], []
    for start, end in dips(waves):
        where = f"dip at {start * 1e6:.3f} us"
        if waves.at("ready", start)[0] != 1 or np.any((ready_falls > start) & (ready_falls <= end)):
            shown["unjudged"].append(f"{where} is not in ON")
            continue
        if detector is None:
            shown["unjudged"].append(f"{where}: no t_dg and V_BO to judge it")
            continue
        t_dg, v_bo = detector
        inside = (waves.vout_time >= start + DIP_SETTLE) & (waves.vout_time <= end)
        if not np.any(inside):
            shown["unjudged"].append(f"{where}: no VOUT sample in it")
            continue
        highest = float(np.max(waves.vout[inside]))
        shown["vout_in_dips"].append(highest)
        if highest >= v_bo:
            shown["unjudged"].append(f"{where}: VOUT {highest:.4f} V, not below V_BO {v_bo:.4f} V")
            continue
        later = ready_falls[ready_falls > end]
        clear = float(later[0]) if len(later) else float(waves.end)
        length = end - start
        if length >= LONG_DIP * t_dg:
            shown["long"] += 1
            allowed.append((start, start + t_dg, clear + BOR_CLEAR_WITHIN))
            required.append((start, length, start + t_dg + BOR_SET_MOST, clear))
            if len(later):
                shown["cleared"] += 1
                shown["wakes_after_clear"] += int(np.sum(ready_rises > clear))
        elif length <= SHORT_DIP * t_dg:
            shown["short"] += 1
        else:
            shown["unjudged"].append(f"{where}: {length * 1e6:.2f} us is neither short nor long "
                                     f"against t_dg {t_dg * 1e6:.2f} us")

    # BOR high only inside an allowed window
    changes, values = waves.signals["bor"]
    ends = np.append(changes[1:], waves.end)
    for t, value, until in zip(changes, values, ends):
        if value == 0 or t >= waves.end:
            continue
        if value < 0:
            failures.append((float(t), "BOR unknown"))
            continue
        window = next(((start, first, last) for start, first, last in allowed
                       if start <= t < last), None)
        if window is None:
            failures.append((float(t), "BOR high with no long dip of VOUT in ON"))
        elif t < window[1]:
            failures.append((float(t), f"BOR rose {(t - window[0]) * 1e6:.3f} us into a dip, "
                                       "sooner than t_dg"))
        elif until > window[2]:
            failures.append((float(window[2]), "BOR still high after READY fell"))

    # BOR high through each required window
    for start, length, first, last in required:
        if first >= last:
            shown["unjudged"].append(f"dip at {start * 1e6:.3f} us: READY fell before BOR was due")
            continue
        later = values[(changes > first) & (changes < last)]
        held = waves.at("bor", first)[0] == 1 and np.all(later == 1)
        if not held:
            failures.append((float(first), f"BOR low {(first - start) * 1e6:.2f} us after a dip of "
                                           f"{length * 1e6:.2f} us began, before READY fell"))
    return failures, shown


def unclocked_moves(waves, edges, pd_rises):
    """Output moves that no rising CLK edge or PD rise just before explains, and second moves of an
    output after one cause (a glitch)."""
    causes = np.sort(np.concatenate((edges, pd_rises)))
    failures = []
    start = pd_rises[0] if len(pd_rises) else np.inf
    for name in OUTPUTS:
        changes, values = waves.signals[name]
        before = np.concatenate(([-2], values[:-1]))
        moves = changes[(values != before) & (changes > start + CAUSE_WINDOW)]
        # a cause at the same time as the move, to a picosecond, counts
        index = np.searchsorted(causes, moves + 1e-12, side="right") - 1
        last_cause = None
        for t, i in zip(moves, index):
            if i < 0 or t - causes[i] > CAUSE_WINDOW:
                failures.append((float(t), f"{name} moved with no clock edge or PD rise"))
            elif i == last_cause:
                failures.append((float(t), f"{name} moved twice after one edge"))
            last_cause = i
    return failures


def check_against(waves, edges, pd_rises, pd_falls, timeline, marks):
    failures = []

    def fail(t, what):
        failures.append((float(t), what))

    def outputs_at(t):
        return tuple(int(waves.at(name, t)[0]) for name in OUTPUTS)

    # outputs held to the state table mid-cycle, except just after PD rises
    start = timeline[0][0] if timeline else np.inf
    samples = edges + 0.5 * PERIOD
    samples = samples[(samples > start) & (samples < waves.end)]
    for t, state in zip(samples, state_at(timeline, samples)):
        if np.any((pd_rises <= t) & (pd_rises > t - OFF_WITHIN)):
            continue
        seen = outputs_at(t)
        if seen != ROWS[int(state)]:
            fail(t, f"outputs {seen} in {STATE_NAMES[int(state)]}")

    # OFF within a few nanoseconds of PD rising, whatever the clock does
    cuts = []
    mark_times = np.array([m[0] for m in marks])
    for t in pd_rises:
        before = int(state_at(timeline, t - 1e-13)[0])
        k = int(np.searchsorted(mark_times, t, side="left")) - 1
        count = marks[k][2] if k >= 0 and marks[k][1] == before else 0
        clk_high = bool(waves.at("clk", t)[0] == 1)
        later = pd_falls[pd_falls > t]
        high_for = float(later[0] - t) if len(later) else np.inf
        cuts.append((float(t), before, clk_high, count, high_for))
        at = min(t + OFF_WITHIN, later[0] - 1e-12 if len(later) else np.inf, waves.end)
        if outputs_at(at) != ROWS[OFF]:
            fail(at, f"not OFF {(at - t) * 1e9:.1f} ns after PD rose")

    # READY at the end of SETTLE only, and each end of SETTLE gives READY
    ready_rises = waves.rises("ready")
    on_entries = np.array([t for t, state in timeline if state == ON])
    for t in ready_rises:
        if not len(on_entries) or np.min(np.abs(on_entries - t)) > 0.25 * PERIOD:
            fail(t, "READY rose where the state table has no end of SETTLE")
    for t in on_entries:
        if not len(ready_rises) or np.min(np.abs(ready_rises - t)) > 0.25 * PERIOD:
            fail(t, "SETTLE ended without READY")

    # final VOUT, from the last stretch of ON
    vout_final = None
    ready_falls = waves.falls("ready")
    if len(ready_rises) and ready_rises[-1] <= waves.end - FINAL_ON_LEAST \
            and not np.any(ready_falls > ready_rises[-1]):
        window = waves.vout_time >= waves.end - FINAL_WINDOW
        if np.any(window):
            vout_final = float(np.mean(waves.vout[window]))

    # VOUT within 2% of its final value at READY and while READY stays high
    at_ready = []
    if vout_final is not None:
        band = VOUT_BAND * vout_final
        for t in ready_rises:
            v = float(np.interp(t, waves.vout_time, waves.vout))
            at_ready.append(v)
            if abs(v - vout_final) > band:
                fail(t, f"VOUT {v:.4f} V at READY, final {vout_final:.4f} V")
            later = ready_falls[ready_falls > t]
            end = later[0] if len(later) else waves.end
            span = (waves.vout_time >= t) & (waves.vout_time <= end) \
                & ~in_dip_recovery(waves, waves.vout_time)
            worst = float(np.max(np.abs(waves.vout[span] - vout_final), initial=0.0))
            if worst > band:
                fail(t, f"VOUT {worst * 1e3:.1f} mV from final while READY was high")

    return {
        "errors": len(failures),
        "failures": failures,
        "visits": [sum(1 for _, state in timeline if state == s) for s in range(5)],
        "dut_visits": dut_visits(waves),
        "cuts": cuts,
        "ready_rises": len(ready_rises),
        "on_entries": len(on_entries),
        "vout_final": vout_final,
        "vout_at_ready": at_ready,
        "end": float(waves.end),
    }


def dut_visits(waves):
    """Entries of the sequencer's outputs into each row (RAMP and SETTLE share one)."""
    times = np.unique(np.concatenate([waves.signals[name][0] for name in OUTPUTS]))
    rows = {ROWS[OFF]: "OFF", ROWS[BIAS]: "BIAS", ROWS[RAMP]: "RAMP or SETTLE", ROWS[ON]: "ON"}
    counts = {name: 0 for name in rows.values()}
    columns = np.array([waves.at(name, times) for name in OUTPUTS]).T
    previous = None
    for column in columns:
        name = rows.get(tuple(int(x) for x in column))
        if name is not None and name != previous:
            counts[name] += 1
        if name is not None:
            previous = name
    return counts


def combine(results):
    """Segments' results counted together; each segment keeps its own final VOUT."""
    if len(results) == 1:
        return results[0]
    if any("too_close" in result for result in results):
        return {"too_close": sum(result.get("too_close", 0) for result in results)}
    finals = [result["vout_final"] for result in results]
    combined = {
        "errors": sum(result["errors"] for result in results),
        "failures": [(t, f"segment {k + 1}: {what}") for k, result in enumerate(results)
                     for t, what in result["failures"]],
        "visits": [sum(result["visits"][s] for result in results) for s in range(5)],
        "dut_visits": {name: sum(result["dut_visits"][name] for result in results)
                       for name in results[0]["dut_visits"]},
        "cuts": [cut for result in results for cut in result["cuts"]],
        "vout_at_ready": [v for result in results for v in result["vout_at_ready"]],
        "vout_finals": finals,
        "vout_final": None if None in finals else float(np.mean(finals)),
        "bor": {key: sum((result["bor"][key] for result in results), [] if key in LISTED else 0)
                for key in results[0]["bor"]},
    }
    for key in ("ready_rises", "on_entries", "ambiguous_edges", "end"):
        combined[key] = sum(result[key] for result in results)
    return combined


# PD cuts that the self-checking bench must hold, beyond one in each state and clock half:
# (name, state, clock count at the cut or None, PD high for less than a clock)
EDGE_CUTS = [
    ("RAMP after HANDOFF was first sampled", RAMP, 1, False),
    ("BIAS at count 31", BIAS, N_REF - 1, False),
    ("SETTLE at count 31", SETTLE, N_SET - 1, False),
    ("BIAS, a pulse shorter than a clock", BIAS, None, True),
    ("SETTLE, a pulse shorter than a clock", SETTLE, None, True),
]


def edge_cuts(result):
    """The cuts of EDGE_CUTS found in the run, by name: (with CLK high, with CLK low)."""
    found = {}
    for name, state, count, short in EDGE_CUTS:
        found[name] = tuple(
            sum(1 for _, before, high, at_count, high_for in result["cuts"]
                if before == state and high == clk_high and (count is None or at_count == count)
                and (high_for < PERIOD) == short)
            for clk_high in (True, False))
    return found


LISTED = ("vout_in_dips", "unjudged")


def coverage(result, edge_cases=False):
    """What the run left out: a state not visited, PD not cut into a state in both clock halves
    (and, with edge_cases, each cut of EDGE_CUTS in both halves and the detector's dips), no final
    VOUT, events too close to call, or a dip that could not be judged."""
    if "too_close" in result:
        return [f"{result['too_close']} HANDOFF or PD events at a CLK edge, more than "
                f"{AMBIGUOUS_MOST} to try both ways"]
    missing = [f"{STATE_NAMES[s]} not visited" for s in range(5) if result["visits"][s] == 0]
    for s in range(5):
        for clk_high in (True, False):
            if not any(cut[1] == s and cut[2] == clk_high for cut in result["cuts"]):
                missing.append(f"no PD cut in {STATE_NAMES[s]} with CLK "
                               f"{'high' if clk_high else 'low'}")
    if edge_cases:
        for name, counts in edge_cuts(result).items():
            for clk_high, n in zip((True, False), counts):
                if n == 0:
                    missing.append(f"no PD cut in {name} with CLK {'high' if clk_high else 'low'}")
    bor = result["bor"]
    missing += bor["unjudged"]
    if edge_cases:
        for key, what in (("long", "no long dip of VOUT in ON"),
                          ("short", "no short dip of VOUT in ON"),
                          ("cleared", "no READY fall after a long dip"),
                          ("wakes_after_clear", "no wake after BOR was cleared")):
            if bor[key] == 0:
                missing.append(what)
    for final in result.get("vout_finals", [result["vout_final"]]):
        if final is None:
            missing.append(f"no final VOUT (ON for {FINAL_ON_LEAST * 1e6:.0f} us at the end)")
        elif not 0.9 <= final <= 1.1:
            missing.append(f"final VOUT {final:.4f} V is not regulated")
    return missing


# ---------------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------------

def report(result, cycles=False):
    missing = coverage(result, edge_cases=not cycles)
    if "too_close" in result:
        return [f"no figure: {what}" for what in missing]
    visits = " ".join(f"{STATE_NAMES[s]}={result['visits'][s]}" for s in range(5))
    cut_counts = " ".join(
        f"{STATE_NAMES[s]}={sum(1 for cut in result['cuts'] if cut[1] == s and cut[2])}"
        f"/{sum(1 for cut in result['cuts'] if cut[1] == s and not cut[2])}" for s in range(5))
    edges = ", ".join(f"{name} {high}/{low}" for name, (high, low) in edge_cuts(result).items())
    dut = " ".join(f"{name.replace(' ', '_')}={n}" for name, n in result["dut_visits"].items())
    finals = [v for v in result.get("vout_finals", [result["vout_final"]]) if v is not None]
    if not finals:
        final = "vout_final none"
    elif len(finals) == 1:
        final = f"vout_final = {finals[0]:.5f}"
    else:
        final = f"vout_final_min = {min(finals):.5f} vout_final_max = {max(finals):.5f}"
    bor = result["bor"]
    in_dips = f"{max(bor['vout_in_dips']):.4f} V" if bor["vout_in_dips"] else "none"
    lines = [
        f"state: visits {visits}",
        f"state: PD cuts with CLK high/low {cut_counts}",
        f"state: PD cuts with CLK high/low in {edges}",
        f"state: sequencer rows entered {dut}",
        f"state: ready_rises = {result['ready_rises']} settle_ends = {result['on_entries']} "
        f"{final} ambiguous_edges = {result['ambiguous_edges']} "
        f"end_us = {result['end'] * 1e6:.1f}",
        f"state: BOR dips long = {bor['long']} short = {bor['short']} highest VOUT in a dip = "
        f"{in_dips} bor_rises = {bor['rises']} cleared = {bor['cleared']} "
        f"wakes_after_clear = {bor['wakes_after_clear']}",
    ]
    lines += [f"failed at {t * 1e6:.3f} us: {what}" for t, what in result["failures"][:20]]
    if len(result["failures"]) > 20:
        lines.append(f"failed: {len(result['failures']) - 20} more")
    if missing:
        return lines + [f"no figure: {what}" for what in missing]
    lines.append(f"errors = {result['errors']}")
    if cycles and result["vout_at_ready"]:
        at_ready = np.array(result["vout_at_ready"])
        lines.append(f"vout_ready_min = {at_ready.min():.5f}")
        lines.append(f"vout_ready_max = {at_ready.max():.5f}")
        lines.append(f"vout_ready_sigma_mv = {at_ready.std() * 1e3:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", metavar="EVENTS.vcd VOUT.txt")
    parser.add_argument("--cycles", action="store_true")
    parser.add_argument("--detector", metavar="retreg_params.spice")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    if len(args.files) % 2:
        print("seq_check: files come in pairs of events and VOUT", file=sys.stderr)
        return 1
    if (args.detector is None) != (args.vdd is None):
        print("seq_check: --detector and --vdd go together", file=sys.stderr)
        return 1
    results = []
    try:
        detector = read_detector(args.detector, args.vdd) if args.detector else None
        for events, vout in zip(args.files[::2], args.files[1::2]):
            results.append(check(load(events, vout), detector))
    except WaveformError as error:
        print(f"seq_check: {error}", file=sys.stderr)
        return 1
    for line in report(combine(results), args.cycles):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
